#!/usr/bin/env python3
"""make datasheet: docs/datasheet.md from the last sign-off run in build/.

    python3 bench/datasheet.py [--build build] [--out docs/datasheet.md]
                               [--wireload docs/wireload.md] [--plots docs]

Every figure of the datasheet comes from one run of `make check` (signoff run
signoff/inskew.toml), read from the build folder, or from docs/wireload.md, which names its
own run (make wireload). Nothing is typed in: counts, addresses and reset values come from
the RTL, the loads and ports from the netlists, the rating from the limits file.

From the run (BUILD):
  check.info                           commit, tree, date, command (make check writes it
                                       before signoff runs); a note line, if any, is shown
                                       as it stands (a check.info written by hand says so)
  check.log                            signoff's output: its last line (the verdict line)
  signoff/inskew/report.json           the verdict
  signoff/inskew/spec/values.csv       every row's figure at each corner
  signoff/inskew/spec/table.md         each row's description, limit and status
  signoff/inskew/spec/B/C/command.log  every figure bench B printed at corner C (name =
                                       number), and its # lines
  signoff/inskew/spec/B/C/**/*.sp      the decks the run simulated: the reference's edges
  rtl/smoke_*.log                      make lint's RTL smoke test: the loss-of-reference timing
From the tree: signoff/inskew.toml and the limits file it includes, signoff/pending,
docs/wireload.md, docs/interfaces.md (the ports and registers, checked here against the RTL),
README.md (what Inskew is, its block diagram), rtl/*.sv, spice/inskew.spice.

The run's plots are copied into docs/ (PLOTS below).

A check that cannot run fails: a missing file, a line that does not parse, a row of the
limits files without a figure at a corner where the run should have one and not on
signoff/pending, a figure of values.csv that its bench's log does not print alike, a table of
docs/interfaces.md that the RTL contradicts. The generator then writes nothing and exits 1
with a message. A row that the run left unmeasured and that is on signoff/pending is written
as "not measured" with its pending reason; no figure is ever written as a zero or a blank.
"""
import argparse
import csv
import glob
import json
import math
import os
import re
import shutil
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# run file -> datasheet file (CORNER is each corner of the limits file)
PLOTS = [("blocks/tt/tuning.png", "tuning_tt.png"),
         ("loop/tt/lock_transient.png", "lock_tt.png"),
         ("noise/CORNER/phase_noise.png", "phase_noise_CORNER.png"),
         ("flow/tt/ctrl_routed.png", "ctrl_routed.png")]

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
WIRE_HEADER = ("| Row | Corner | Limit | Unit | Wire 1 | Wire 2 | Margin at 1 | Margin at 2 "
               "| Moved |")
WIRE_RUN = re.compile(r"^Run: make wireload CORNER=(?P<corners>[a-z ]+?) at commit "
                      r"(?P<commit>[0-9a-f]{7,40}), (?P<date>.+)$")   # one or more lines
NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIG_LINE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)$")

# The analog top's ports (spice/inskew.spice): what each carries and what drives it. Every
# port of the .subckt line must be here and nothing else (checked).
TOP_PORTS = {
    "vdd": ("supply", "the one supply of every leaf; the rating's range (below)"),
    "vss": ("supply", "ground"),
    "ref": ("in", "the reference, rail to rail; its rising edges clock the phases (nonovl), "
                  "the PFD and ctrl's clk_ref; the REF phase is a window of its own width from "
                  "each rising edge (see Reference input)"),
    "pd": ("in", "1 powers the bias down (no ctrl port drives it: a pin of the product)"),
    "rstb": ("in", "0 holds the PFD and the divider reset; from ctrl's div_rstb"),
    "n0": ("in", "divide ratio N = n4..n0 binary (the range ctrl takes is in the register "
                 "map; n2 is not decoded); from ctrl's n"),
    "b0": ("in", "band code b2..b0, 0 fastest, 7 slowest; from ctrl's band"),
    "c0": ("in", "pump code c3..c0 binary, a log-spaced current (measured at codes 0, 8, 15 "
                 "below); from ctrl's code"),
    "cp_en": ("in", "1 = pump on; from ctrl's cp_en"),
    "hold": ("in", "1 = both Gm windows shut and SW1 open; from ctrl's hold"),
    "preset": ("in", "1 = vint tied to vsel's level, vprop and vx to vref; from ctrl's preset"),
    "vsel0": ("in", "preset level vsel1 vsel0: 00 vmid, 01 vlo, 10 vhi; from ctrl's vsel"),
    "q0": ("out", "output phases 0, 90, 180, 270 degrees, rail to rail, each driving its "
                  "strobe-path load"),
    "early": ("out", "lockwin's flags: fb earlier / later than the delayed reference by more "
                     "than the lock window; to ctrl's early and late (ctrl synchronises them)"),
}
TOP_GROUPS = {"n0": ["n0", "n1", "n2", "n3", "n4"], "b0": ["b0", "b1", "b2"],
              "c0": ["c0", "c1", "c2", "c3"], "vsel0": ["vsel0", "vsel1"],
              "q0": ["q0", "q90", "q180", "q270"], "early": ["early", "late"]}

# Jitter sources of the noise bench (noise.jitter_SOURCE_ps): what each one is.
NOISE_SOURCES = [
    ("gm", "Gm,NEG and Gm,INT with their null-sampling loops"),
    ("vg", "the ring's two followers, their bias and summing resistors"),
    ("ring", "the ring's own devices, with the quadrature loads"),
    ("cp", "the charge pump"),
    ("ktc", "kT/C of the share (SW1, C1 onto C2)"),
    ("bias", "the bias leaf"),
    ("pfd", "the PFD"),
    ("div", "the divider"),
]


class Fail(Exception):
    pass


def fail(msg):
    raise Fail(msg)


def need(path):
    if not os.path.isfile(path):
        fail("missing file: %s" % path)
    return path


def read(path):
    with open(need(path), encoding="utf-8") as f:
        return f.read()


def fmt(x, sig=4):
    """A figure as text: sig significant digits, no trailing zeros."""
    if x == 0:
        return "0"
    s = "%.*g" % (sig, x)
    if "e" in s:
        m, e = s.split("e")
        s = "%se%d" % (m, int(e))
    return s


def signed(x, sig=4):
    return ("+" if x > 0 else "") + fmt(x, sig)


# ---------------------------------------------------------------- the project's rows

class Row:
    def __init__(self, d, origin, corner_names):
        self.name = d["name"]
        self.figure = d["figure"]
        self.bench, self.key = self.figure.split(".", 1)
        self.min = d.get("min")
        self.max = d.get("max")
        self.unit = d.get("unit", "")
        self.about = d["about"]
        self.corners = d.get("corners", corner_names)
        self.stretch = bool(d.get("stretch", False))
        self.origin = origin

    def limit(self):
        parts = []
        if self.min is not None:
            parts.append("at least %s" % fmt(self.min, 6))
        if self.max is not None:
            parts.append("at most %s" % fmt(self.max, 6))
        s = ", ".join(parts)
        return s + (" (stretch)" if self.stretch else "")

    def margin(self, v):
        """Signed distance inside the limit, in the row's unit (negative: outside)."""
        m = []
        if self.max is not None:
            m.append(self.max - v)
        if self.min is not None:
            m.append(v - self.min)
        return min(m)


def load_config():
    path = os.path.join(ROOT, "signoff", "inskew.toml")
    with open(need(path), "rb") as f:
        cfg = tomllib.load(f)
    inc = cfg.get("include", [])
    inc = [inc] if isinstance(inc, str) else inc
    if not inc:
        fail("%s includes no limits file" % path)
    docs = []
    for p in inc:
        with open(need(os.path.join(ROOT, p)), "rb") as f:
            docs.append((p, tomllib.load(f)))
    corners = []
    for _, d in docs + [(path, cfg)]:
        corners += d.get("corner", [])
    if not corners:
        fail("no [[corner]] in %s or the files it includes" % path)
    names = [c["name"] for c in corners]
    rows = []
    for _, d in docs:
        rows += [Row(s, "specification", names) for s in d.get("spec", [])]
    rows += [Row(s, "project", names) for s in cfg.get("spec", [])]
    seen = set()
    for r in rows:
        if r.name in seen:
            fail("row %s is defined twice in the limits files" % r.name)
        seen.add(r.name)
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    return corners, rows, benches, cfg


def load_pending():
    path = os.path.join(ROOT, "signoff", "pending")
    out = {}
    for i, line in enumerate(read(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = re.match(r"^(\S+)\s{2,}(\S.*)$", line)
        if not m:
            fail("%s:%d: not 'key  reason': %r" % (path, i, line[:80]))
        out[m.group(1)] = m.group(2)
    return out


# ---------------------------------------------------------------- the run

class Run:
    """Everything read from one sign-off run's build folder."""

    def __init__(self, build, rows, corners, benches, pending):
        self.build = build
        self.top = os.path.join(build, "signoff", "inskew")
        self.spec = os.path.join(self.top, "spec")
        self.rows = {r.name: r for r in rows}
        self.corners = [c["name"] for c in corners]
        self.pending = pending
        self.info = self._check_info()
        self.last_line = self._last_line()
        self.report = self._report()
        self.logs, self.comments = self._logs(benches)
        self.values = self._values()
        self.status = self._table()
        self._check_freshness()

    # check.info: written by make check before signoff starts
    def _check_info(self):
        path = os.path.join(self.build, "check.info")
        info = {}
        for i, line in enumerate(read(path).splitlines(), 1):
            if not line.strip():
                continue
            m = re.match(r"^(commit|tree|date|command|note) = (\S.*)$", line)
            if not m:
                fail("%s:%d: unparsed line %r" % (path, i, line))
            info[m.group(1)] = m.group(2).strip()
        for k in ("commit", "tree", "date", "command"):
            if k not in info:
                fail("%s: no '%s = ...' line" % (path, k))
        if not re.fullmatch(r"[0-9a-f]{7,40}", info["commit"]):
            fail("%s: commit %r is not a git hash" % (path, info["commit"]))
        if info["tree"] not in ("clean", "modified"):
            fail("%s: tree must be clean or modified, not %r" % (path, info["tree"]))
        return info

    def _last_line(self):
        path = os.path.join(self.build, "check.log")
        lines = [x for x in read(path).splitlines() if x.strip()]
        if not lines or not lines[-1].startswith("SIGNOFF "):
            fail("%s: the last line is not signoff's verdict line: the run did not finish"
                 % path)
        return lines[-1].strip()

    def _report(self):
        path = os.path.join(self.top, "report.json")
        try:
            rep = json.loads(read(path))
        except json.JSONDecodeError as e:
            fail("%s: %s" % (path, e))
        if "verdict" not in rep:
            fail("%s: no verdict" % path)
        word = self.last_line.split()[1]
        if word != rep["verdict"]:
            fail("check.log's last line says %s, report.json says %s: two different runs"
                 % (word, rep["verdict"]))
        return rep

    def _check_freshness(self):
        info = os.path.join(self.build, "check.info")
        rep = os.path.join(self.top, "report.json")
        if os.path.getmtime(info) > os.path.getmtime(rep):
            fail("%s is newer than %s: the run that check.info names has not finished"
                 % (info, rep))

    def _logs(self, benches):
        logs, comments = {}, {}
        if not os.path.isdir(self.spec):
            fail("missing folder: %s" % self.spec)
        for b in benches:
            if not os.path.isdir(os.path.join(self.spec, b)):
                fail("bench %s is in signoff/inskew.toml but the run has no folder %s"
                     % (b, os.path.join(self.spec, b)))
        for b in sorted(os.listdir(self.spec)):
            bdir = os.path.join(self.spec, b)
            if not os.path.isdir(bdir):
                continue
            for c in sorted(os.listdir(bdir)):
                path = os.path.join(bdir, c, "command.log")
                if not os.path.isdir(os.path.join(bdir, c)):
                    continue
                figs, com = {}, []
                for i, line in enumerate(read(path).splitlines(), 1):
                    s = line.rstrip()
                    if not s.strip():
                        continue
                    if s.startswith("#"):
                        com.append(s)
                        continue
                    m = FIG_LINE.match(s)
                    if not m or not NUM.match(m.group("value")):
                        fail("%s:%d: unparsed line %r" % (path, i, s[:100]))
                    v = float(m.group("value"))
                    if m.group("name") in figs and figs[m.group("name")] != v:
                        fail("%s:%d: %s printed twice with two values"
                             % (path, i, m.group("name")))
                    figs[m.group("name")] = v
                logs.setdefault(b, {})[c] = figs
                comments.setdefault(b, {})[c] = com
        return logs, comments

    def _values(self):
        path = os.path.join(self.spec, "values.csv")
        out = {}
        with open(need(path), newline="", encoding="utf-8") as f:
            rd = csv.reader(f)
            head = next(rd, None)
            if head != ["row", "where", "value", "unit", "netlist"]:
                fail("%s: header %r, not row,where,value,unit,netlist" % (path, head))
            for i, rec in enumerate(rd, 2):
                if not rec:
                    continue
                if len(rec) != 5 or not NUM.match(rec[2]):
                    fail("%s:%d: unparsed line %r" % (path, i, ",".join(rec)))
                row, where, value, unit, _ = rec
                if row not in self.rows:
                    fail("%s:%d: row %s is in no limits file" % (path, i, row))
                r = self.rows[row]
                if where not in r.corners:
                    fail("%s:%d: row %s at %s, a corner it is not judged at"
                         % (path, i, row, where))
                if unit != r.unit:
                    fail("%s:%d: row %s in %r, its limits file says %r"
                         % (path, i, row, unit, r.unit))
                v = float(value)
                printed = self.logs.get(r.bench, {}).get(where, {}).get(r.key)
                if printed is None or not math.isclose(printed, v, rel_tol=1e-6, abs_tol=1e-12):
                    fail("%s:%d: row %s at %s is %s, but %s/%s/command.log prints %s = %s"
                         % (path, i, row, where, value, r.bench, where, r.key, printed))
                out[(row, where)] = v
        # every row at every corner it is judged at: a figure, or pending
        for r in self.rows.values():
            for c in r.corners:
                if (r.name, c) not in out and self.pending_reason(r.name) is None:
                    fail("row %s has no figure at %s in %s and is not on signoff/pending"
                         % (r.name, c, path))
        return out

    def _table(self):
        path = os.path.join(self.spec, "table.md")
        lines = read(path).splitlines()
        if not lines or lines[0].strip() != TABLE_HEADER:
            fail("%s: first line is not %r" % (path, TABLE_HEADER))
        by_about = {r.about: r for r in self.rows.values()}
        status = {}
        for i, line in enumerate(lines[1:], 2):
            s = line.strip()
            if not s or re.fullmatch(r"\|(\s*-+\s*\|)+", s):
                continue
            cells = [x.strip() for x in s.strip("|").split("|")]
            if len(cells) != 8 or cells[0] not in by_about:
                fail("%s:%d: unparsed line %r" % (path, i, s[:100]))
            status[by_about[cells[0]].name] = cells[7]
        for r in self.rows.values():
            if r.name not in status:
                fail("%s: row %s (%s) has no line" % (path, r.name, r.about[:60]))
            judged = any((r.name, c) in self.values for c in r.corners)
            if judged == status[r.name].startswith("not measured"):
                fail("%s: row %s is %r, but values.csv has %s figure for it: two different runs"
                     % (path, r.name, status[r.name], "a" if judged else "no"))
        return status

    # access
    def pending_reason(self, row):
        return self.pending.get("inskew:spec:%s" % row)

    def value(self, row, corner):
        return self.values.get((row, corner))

    def cell(self, row, corner):
        """A row's figure at a corner as the datasheet writes it: signoff's figure; or, where
        values.csv has none, the bench's printed figure marked as not judged; or 'not
        measured'."""
        v = self.value(row, corner)
        if v is not None:
            return fmt(v)
        r = self.rows[row]
        if self.has(r.bench, corner, r.key):
            return "not judged (printed %s)" % fmt(self.logs[r.bench][corner][r.key])
        return "not measured"

    def has(self, bench, corner, name):
        return name in self.logs.get(bench, {}).get(corner, {})

    def fig(self, bench, corner, name):
        """A figure the bench printed; a missing one fails the generator."""
        try:
            return self.logs[bench][corner][name]
        except KeyError:
            fail("%s/%s/command.log prints no %s, which the datasheet needs"
                 % (bench, corner, name))

    def f(self, bench, corner, name, sig=4, row=None):
        """A printed figure as text. With row, a figure left unprinted where that row is
        pending reads 'not printed' (its reason is given at the row)."""
        if self.has(bench, corner, name):
            return fmt(self.logs[bench][corner][name], sig)
        if row is not None and self.pending_reason(row) is not None:
            return "not printed"
        return fmt(self.fig(bench, corner, name), sig)


# ---------------------------------------------------------------- docs/wireload.md

def load_wireload(path, rows, corners, pending):
    """{(row, corner): margin at wire = 2 or None}, the run line; None when the file is
    missing and 'wireload' is on signoff/pending."""
    if not os.path.isfile(path):
        if "wireload" in pending:
            return None
        fail("missing file: %s (make wireload writes it), and 'wireload' is not on "
             "signoff/pending" % path)
    lines = read(path).splitlines()
    by_name = {r.name: r for r in rows}
    by_about = {r.about: r for r in rows}
    run = None
    table = {}
    in_table = False
    found = False
    for i, line in enumerate(lines, 1):
        s = line.strip()
        m = WIRE_RUN.match(s)
        if m:
            # one Run line for each corner's run (make wireload CORNER=x), or one for several
            run = (run or []) + [m.groupdict()]
            continue
        if s == WIRE_HEADER:
            in_table, found = True, True
            continue
        if in_table:
            if re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", s):
                continue
            if not s.startswith("|"):
                in_table = False
                continue
            cells = [x.strip() for x in s.strip("|").split("|")]
            if len(cells) != 9:
                fail("%s:%d: unparsed line %r (9 cells wanted)" % (path, i, s[:100]))
            r = by_name.get(cells[0]) or by_about.get(cells[0])
            if r is None or cells[1] not in corners:
                fail("%s:%d: unparsed line %r (no such row or corner)" % (path, i, s[:100]))
            nums = []
            for c in (cells[4], cells[5], cells[6], cells[7], cells[8]):
                if c and not NUM.match(c):
                    fail("%s:%d: %r is not a number (a figure or a blank)" % (path, i, c))
                nums.append(float(c) if c else None)
            table[(r.name, cells[1])] = nums[3]
    if not found:
        fail("%s: no table with the header %r" % (path, WIRE_HEADER))
    if run is None:
        fail("%s: no line 'Run: make wireload CORNER=... at commit XXXX, DATE'" % path)
    return table, run


# ---------------------------------------------------------------- the tree's sources

def readme_parts():
    text = read(os.path.join(ROOT, "README.md"))
    m = re.search(r"^# Inskew\n\n(.+?)\n\n", text, re.S | re.M)
    d = re.search(r"^## Block diagram\n\n```\n(.+?)\n```", text, re.S | re.M)
    if not m or not d:
        fail("README.md: no first paragraph under '# Inskew' or no block diagram under "
             "'## Block diagram'")
    return " ".join(m.group(1).split()), d.group(1)


def md_table(text, header_start, path):
    """The rows (lists of cells) of the markdown table whose header starts with
    header_start."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith(header_start):
            head = [x.strip() for x in line.strip().strip("|").split("|")]
            out = []
            for s in lines[i + 2:]:
                if not s.startswith("|"):
                    break
                cells = [x.strip() for x in s.strip().strip("|").split("|")]
                if len(cells) != len(head):
                    fail("%s: unparsed table line %r" % (path, s[:100]))
                out.append(cells)
            return head, out
    fail("%s: no table starting %r" % (path, header_start))


def sv_ports(path):
    """{name: (dir, width)} of the first module's port list."""
    text = read(path)
    m = re.search(r"\bmodule\s+\w+\s*(#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if not m:
        fail("%s: no module header" % path)
    ports = {}
    for line in m.group(2).splitlines():
        line = line.split("//")[0]
        p = re.match(r"\s*(input|output)\s+logic\s*(\[(\d+):(\d+)\])?\s*(.+)", line)
        if not p:
            continue
        w = int(p.group(3)) - int(p.group(4)) + 1 if p.group(2) else 1
        for name in re.findall(r"\w+", p.group(5)):
            ports[name] = ("in" if p.group(1) == "input" else "out", w)
    return ports


def sv_int(text, pattern, path, what):
    m = re.search(pattern, text, re.S)
    if not m:
        fail("%s: %s not found" % (path, what))
    return int(m.group(1))


def rtl_counts():
    """The sequence's counts, from the RTL (reference cycles)."""
    rtl = os.path.join(ROOT, "rtl")
    p = {k: os.path.join(rtl, k + ".sv") for k in
         ("ctrl", "seq", "band_search", "bw_trim", "lock_det", "lor_det", "meas")}
    t = {k: read(v) for k, v in p.items()}
    c = {}
    c["bias"] = sv_int(t["ctrl"], r"seq\s*#\s*\(.*?\.BIAS_CYC\((\d+)\)", p["ctrl"], "seq's BIAS_CYC")
    c["lock_tmo"] = sv_int(t["ctrl"], r"seq\s*#\s*\(.*?\.LOCK_TMO\((\d+)\)", p["ctrl"],
                           "seq's LOCK_TMO")
    c["good"] = sv_int(t["ctrl"], r"lock_det\s*#\s*\(.*?\.GOOD_N\((\d+)\)", p["ctrl"],
                       "lock_det's GOOD_N")
    c["bad"] = sv_int(t["ctrl"], r"lock_det\s*#\s*\(.*?\.BAD_N\((\d+)\)", p["ctrl"],
                      "lock_det's BAD_N")
    c["meas_tmo"] = sv_int(t["ctrl"], r"meas\s*#\s*\(.*?\.TMO_CYC\((\d+)\)", p["ctrl"],
                           "meas's TMO_CYC")
    own = {}
    for k, s, n in re.findall(r"2'd(\d):\s*begin\s*m_start\s*=\s*\w+;\s*m_settle\s*=\s*6'd(\d+);"
                              r"\s*m_len\s*=\s*9'd(\d+);", t["ctrl"]):
        own[int(k)] = (int(s), int(n))
    if sorted(own) != [1, 2, 3]:
        fail("%s: meas's settle and length for owners 1, 2, 3 not found" % p["ctrl"])
    c["search"], c["trim"], c["window"] = own[1], own[2], own[3]
    c["back"] = sv_int(t["bw_trim"], r"BACK_CYC\s*=\s*6'd(\d+)", p["bw_trim"], "BACK_CYC")
    c["target"] = sv_int(t["band_search"], r"TARGET\s*=\s*10'd(\d+)", p["band_search"], "TARGET")
    c["cnt_lo"] = sv_int(t["lock_det"], r"CNT_LO\s*=\s*10'd(\d+)", p["lock_det"], "CNT_LO")
    c["cnt_hi"] = sv_int(t["lock_det"], r"CNT_HI\s*=\s*10'd(\d+)", p["lock_det"], "CNT_HI")
    c["quiet"] = sv_int(t["lor_det"], r"QUIET_N\s*=\s*5'd(\d+)", p["lor_det"], "QUIET_N")
    c["bits"] = sv_int(t["band_search"], r"logic\s*\[(\d+):0\]\s*band\b", p["band_search"],
                       "the band's width") + 1
    return c


def rtl_regs():
    """The register map as rtl/regs.sv builds it: {addr: dict(name, access, write,
    reset, read)}, the events' bit order and the error bit's source."""
    path = os.path.join(ROOT, "rtl", "regs.sv")
    t = read(path)
    addr = {m[0]: int(m[1]) for m in re.findall(r"localparam logic \[2:0\] A_(\w+)\s*=\s*3'd(\d)", t)}
    if sorted(addr.values()) != list(range(8)):
        fail("%s: the eight addresses A_* not found" % path)
    consts = {m[0]: int(m[1]) for m in re.findall(r"localparam logic \[\d+:0\] (N_\w+)\s*=\s*\d+'d(\d+)", t)}
    widths = {}
    for m in re.finditer(r"logic\s*(\[(\d+):(\d+)\])?\s*(\w+)\s*[,;)]", t):
        widths[m.group(4)] = int(m.group(2)) - int(m.group(3)) + 1 if m.group(1) else 1
    ok = dict(re.findall(r"A_(\w+):\s*ok\s*=\s*(.+?);", t))
    okd = re.search(r"default:\s*ok\s*=\s*1'b0;", t)
    if not okd:
        fail("%s: the ok case has no refusing default" % path)
    rst = re.search(r"if \(!rst_n\) begin(.*?)end else", t, re.S)
    if not rst:
        fail("%s: no reset block" % path)
    rvals = {}
    for name, val in re.findall(r"(\w+)\s*<=\s*([^;]+);", rst.group(1)):
        val = val.strip()
        if val in consts:
            rvals[name] = consts[val]
        else:
            m = re.fullmatch(r"\d+'[db](\d+)", val)
            if not m:
                fail("%s: reset value %r of %s not understood" % (path, val, name))
            rvals[name] = int(m.group(1), 2 if "'b" in val else 10)
    rmux = dict(re.findall(r"A_(\w+):\s*rmux\s*=\s*(.+?);", t))
    regs = {}
    for name, a in addr.items():
        if name not in rmux:
            fail("%s: no read-back of %s" % (path, name))
        fields = []
        items = [x.strip() for x in rmux[name].strip().strip("{}").split(",")]
        parsed = []
        for it in items:
            m = re.fullmatch(r"(\d+)'[bd](\d+)", it)
            if m:
                parsed.append((int(m.group(1)), int(m.group(2), 2) if "'b" in it else int(m.group(2)), None))
            elif re.fullmatch(r"\w+", it) and it in widths:
                parsed.append((widths[it], None, it))
            else:
                fail("%s: read-back item %r of %s not understood" % (path, it, name))
        if sum(w for w, _, _ in parsed) != 8:
            fail("%s: read-back of %s is not 8 bits" % (path, name))
        pos = 8
        for w, val, sig in parsed:
            hi, lo = pos - 1, pos - w
            pos = lo
            bits = "%d" % hi if w == 1 else "%d:%d" % (hi, lo)
            fields.append((bits, sig if sig else "0" if val == 0 else str(val)))
        cond = ok.get(name)
        if cond is not None:
            for k, v in consts.items():
                cond = cond.replace(k, str(v))
            cond = cond.replace("8'd", "")
        regs[a] = dict(name=name, access="rw" if cond else "ro", write=cond, read=fields)
    ev = re.search(r"\|\s*\{([\w\s,]+)\};", t)
    if not ev:
        fail("%s: the events' concatenation not found" % path)
    ev_bits = [x.strip() for x in ev.group(1).split(",")][::-1]   # bit 0 first
    err = re.search(r"assign err_any\s*=\s*\|events\[(\d+):(\d+)\];", t)
    if not err:
        fail("%s: STATUS.error's source not found" % path)
    return regs, rvals, consts, ev_bits, (int(err.group(1)), int(err.group(2)))


def top_ports():
    path = os.path.join(ROOT, "spice", "inskew.spice")
    text = read(path)
    m = re.search(r"^\.subckt inskew (.+?)\n(?!\+)", text, re.S | re.M)
    if not m:
        fail("%s: no .subckt inskew line" % path)
    ports = m.group(1).replace("\n+", " ").split()
    loads = {n: v for n, v in re.findall(r"^Cl_\w+\s+(\w+)\s+vss\s+(\S+)", text, re.M)}
    wire = re.findall(r"^Cw_(q\w+)\s+\w+\s+vss\s+\{(\S+)\*wire\}", text, re.M)
    return ports, loads, dict(wire)


def spice_num(tok, vdd):
    tok = tok.strip()
    if tok in ("{vdd}", "vdd"):
        return vdd
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?s?", tok,
                     re.I)
    if not m:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(m.group(1)) * scale.get((m.group(2) or "").lower(), 1.0)


def ref_sources(run, vdd_of):
    """Every source that drives node ref in the run's decks: {bench: [dict(deck, kind,
    edges, period, duty)]}. A source that does not parse fails."""
    out = {}
    for path in sorted(glob.glob(os.path.join(run.spec, "*", "*", "**", "*.sp"), recursive=True)):
        rel = os.path.relpath(path, run.spec)
        bench, corner = rel.split(os.sep)[:2]
        vdd = vdd_of[corner]
        with open(path, encoding="utf-8", errors="replace") as f:
            text = f.read().replace("\n+", " ")
        for line in text.splitlines():
            tk = line.split()
            if len(tk) < 4 or not tk[0].lower().startswith("v") or tk[1] != "ref":
                continue
            src = " ".join(tk[3:])
            rec = dict(deck=rel, corner=corner)
            m = re.match(r"(?i)pulse\s*\((.*)\)", src)
            w = re.match(r"(?i)pwl\s*\((.*)\)", src)
            if m:
                a = [spice_num(x, vdd) for x in m.group(1).split()]
                if len(a) != 7 or None in a:
                    fail("%s: reference source %r not understood" % (path, line.strip()))
                v1, v2, td, tr, tf, pw, per = a
                rec.update(kind="pulse", edges=[tr, tf], period=per,
                           duty=(pw + (tr + tf) / 2) / per)
            elif w:
                a = [spice_num(x, vdd) for x in w.group(1).split()]
                if len(a) < 4 or len(a) % 2 or None in a:
                    fail("%s: reference source %r not understood" % (path, line.strip()))
                ts, vs = a[0::2], a[1::2]
                mid = (max(vs) + min(vs)) / 2
                edges, rise, fall = [], [], []
                for k in range(1, len(ts)):
                    if vs[k] != vs[k - 1] and ts[k] > ts[k - 1]:
                        edges.append(ts[k] - ts[k - 1])
                        if (vs[k - 1] - mid) * (vs[k] - mid) < 0:
                            tc = ts[k - 1] + (mid - vs[k - 1]) / (vs[k] - vs[k - 1]) * (ts[k] - ts[k - 1])
                            (rise if vs[k] > vs[k - 1] else fall).append(tc)
                rec.update(kind="pwl", edges=edges)
                if len(rise) >= 2:
                    per = (rise[-1] - rise[0]) / (len(rise) - 1)
                    highs = [f_ - r_ for r_ in rise for f_ in fall if 0 < f_ - r_ < per]
                    rec.update(period=per, duty=(sum(highs) / len(highs) / per) if highs else None)
            elif spice_num(src.replace("dc", "").replace("DC", ""), vdd) is not None:
                rec.update(kind="dc", edges=[])
            else:
                fail("%s: reference source %r not understood" % (path, line.strip()))
            out.setdefault(bench, []).append(rec)
    return out


# ---------------------------------------------------------------- writing

class Doc:
    def __init__(self):
        self.lines = []

    def p(self, *parts):
        self.lines.append(" ".join(parts))
        self.lines.append("")

    def h(self, level, title):
        self.lines.append("#" * level + " " + title)
        self.lines.append("")

    def table(self, head, rows):
        self.lines.append("| " + " | ".join(head) + " |")
        self.lines.append("|" + "---|" * len(head))
        for r in rows:
            self.lines.append("| " + " | ".join(str(x) for x in r) + " |")
        self.lines.append("")

    def raw(self, text):
        self.lines.extend(text.splitlines())
        self.lines.append("")

    def text(self):
        while self.lines and not self.lines[-1]:
            self.lines.pop()
        return "\n".join(self.lines) + "\n"


def rng(vals, sig=4, unit=""):
    vals = [v for v in vals if v is not None]
    lo, hi = fmt(min(vals), sig), fmt(max(vals), sig)
    u = (" " + unit) if unit else ""
    return (lo if lo == hi else "%s to %s" % (lo, hi)) + u


def per_corner(run, corners, fn):
    """One text per corner, joined with /; once when every corner reads alike."""
    parts = [fn(c) for c in corners]
    return parts[0] if len(set(parts)) == 1 else " / ".join(parts)


def worst_text(ms):
    """'margin (corner)' of the least of [(margin, corner)], or '(every corner)' on a tie."""
    m = min(x for x, _ in ms)
    at = [c for x, c in ms if fmt(x) == fmt(m)]
    return "%s (%s)" % (signed(m), "every corner" if len(at) == len(ms) > 1 else "/".join(at))


def ordinal(n):
    return "%d%s" % (n, "th" if 10 <= n % 100 <= 20 else {1: "st", 2: "nd", 3: "rd"}.get(n % 10, "th"))


def build(args):
    corners_d, rows, benches, cfg = load_config()
    pending = load_pending()
    run = Run(args.build, rows, corners_d, benches, pending)
    C = run.corners
    vdd_of = {c["name"]: c["vdd"] for c in corners_d}
    wl = load_wireload(args.wireload, rows, C, pending)
    about, diagram = readme_parts()
    cnt = rtl_counts()
    regs, rvals, consts, ev_bits, err_bits = rtl_regs()
    ports, loads, qwire = top_ports()
    refs = ref_sources(run, vdd_of)
    run.T_ns = loop_period_ns(refs)
    copies = plan_plots(run, C, args.plots, pending)
    smoke = smoke_logs(args.build)
    iface_path = os.path.join(ROOT, "docs", "interfaces.md")
    iface = read(iface_path)

    d = Doc()
    d.h(1, "Inskew datasheet")
    info = run.info
    d.p("Generated by `make datasheet` (bench/datasheet.py) from the sign-off run named",
        "below; do not edit it by hand. Every figure in it comes from that run, or from",
        "docs/wireload.md (the wire = 2 margins), which names its own run.")
    src = "" if os.path.normpath(args.build) == "build" else " (read from %s)" % args.build
    extra = [["note", info["note"]]] if "note" in info else []
    d.table(["run", ""], extra + [
        ["command", "`%s`%s" % (info["command"], src)],
        ["commit", "%s (tree %s when the run started)" % (info["commit"], info["tree"])],
        ["date", info["date"]],
        ["verdict", run.report["verdict"]],
        ["last line", run.last_line.replace("|", "/")],
        ["wire = 2", wire_run_text(wl, info)],
    ])
    if info["tree"] == "modified":
        d.p("**The tree had uncommitted changes when this run started: its figures belong",
            "to no commit.**")
    if run.report["verdict"] != "PASS":
        d.p("The run is not signed off (only SIGNOFF PASS is): every row and fault that",
            "fails it is on signoff/pending, with its reason.")

    # ---- what it is
    d.h(2, "What Inskew is")
    d.p(about)
    d.raw("```\n%s\n```" % diagram)

    # ---- pins
    section_pins(d, run, ports, loads, qwire, iface, iface_path, C, vdd_of)

    # ---- conditions
    section_conditions(d, corners_d, cfg)

    # ---- reference
    section_reference(d, run, refs, C)

    # ---- rows
    section_rows(d, run, rows, wl, C)

    # ---- per-N and loop
    section_loop(d, run, C)
    section_noise(d, run, C)
    section_spread(d, run, C)
    section_sequence(d, run, cnt, C)
    section_registers(d, regs, rvals, ev_bits, err_bits, iface, iface_path)
    section_lor(d, run, cnt, smoke, C)
    section_drift(d, run, cnt, C)
    section_power(d, run, C)
    section_plots(d, copies, C)
    section_not_run(d, run, wl, refs, pending, C)
    return d.text(), copies


def wire_run_text(wl, info):
    if wl is None:
        return "not run: make wireload has written no docs/wireload.md (signoff/pending)"
    _, runs = wl
    out = []
    for r in runs:
        s = "make wireload CORNER=%s at commit %s, %s" % (r["corners"], r["commit"], r["date"])
        if not info["commit"].startswith(r["commit"]) and not r["commit"].startswith(info["commit"]):
            s += " (another commit than the sign-off run's)"
        out.append(s)
    return "; ".join(out)


def section_pins(d, run, ports, loads, qwire, iface, iface_path, C, vdd_of):
    d.h(2, "Pins and levels")
    vmin, vmax = min(vdd_of.values()), max(vdd_of.values())
    d.p("One supply, vdd, %s to %s V (the rating); every logic signal swings rail to rail"
        % (fmt(vmin), fmt(vmax)), "(docs/interfaces.md, Conventions).")
    # the analog top
    covered = []
    rows = []
    for key, (dirn, what) in TOP_PORTS.items():
        group = TOP_GROUPS.get(key, [key])
        covered += group
        rows.append([" ".join(group), dirn, what])
    if sorted(covered) != sorted(ports):
        fail("spice/inskew.spice's ports %s differ from the datasheet's list %s: describe "
             "each port in bench/datasheet.py TOP_PORTS" % (" ".join(ports), " ".join(covered)))
    d.h(3, "Analog top (spice/inskew.spice, subcircuit inskew)")
    d.table(["port", "dir", "what it carries"], rows)
    q = ["q0", "q90", "q180", "q270"]
    for n in q:
        if n not in loads or n not in qwire:
            fail("spice/inskew.spice: no load Cl_%s or wire Cw_%s on %s" % (n, n, n))
    d.p("Each output q0, q90, q180, q270 carries its strobe-path load of %s and %s x wire"
        % (rng([spice_num(loads[n], 0.7) * 1e15 for n in q]) + " fF",
           rng([spice_num(qwire[n], 0.7) * 1e15 for n in q]) + " fF"),
        "of wiring inside the top: the figures below are measured with that load; an",
        "integrator's load in their place is not measured here. The divider's input ck",
        "is an inner net; fb, the divided clock that ctrl's clk_div needs, is not a port",
        "of the top (see What was not run).")
    nd = [run.fig("quad", c, "duty_nom_q%d_pct" % k) for c in C for k in (0, 90, 180, 270)]
    d.p("Output duty cycle (high time over the period) of the four phases at 4 GHz (quad",
        "bench): %s %% on nominal devices at every corner; over the mismatch seeds, each"
        % rng(nd),
        "phase's duty farthest from 50 %%, q0 / q90 / q180 / q270: %s." % "; ".join(
            "%s %% at %s" % (" / ".join(run.f("quad", c, "duty_q%d_pct" % k) for k in (0, 90, 180, 270)), c)
            for c in C))
    # ctrl
    sv = sv_ports(os.path.join(ROOT, "rtl", "ctrl.sv"))
    head, trs = md_table(iface, "| port | dir | width | domain | meaning | reset |", iface_path)
    seen = []
    out = []
    for cells in trs:
        names = [x.strip() for x in cells[0].split(",")]
        wtxt = cells[2].replace(" each", "")
        for n in names:
            if n not in sv:
                fail("%s: port %s is not a port of rtl/ctrl.sv" % (iface_path, n))
            if sv[n][0] != cells[1] or str(sv[n][1]) != wtxt:
                fail("%s: port %s is %s, width %s; rtl/ctrl.sv has %s, width %d"
                     % (iface_path, n, cells[1], wtxt, sv[n][0], sv[n][1]))
            seen.append(n)
        out.append(cells)
    if sorted(seen) != sorted(sv):
        fail("%s's port table and rtl/ctrl.sv's ports differ: %s" % (
            iface_path, " ".join(sorted(set(sv) ^ set(seen)))))
    d.h(3, "Control logic (rtl/ctrl.sv, module ctrl)")
    d.p("The ports as docs/interfaces.md gives them, each checked against rtl/ctrl.sv",
        "(name, direction, width):")
    d.table(head, out)


def section_conditions(d, corners_d, cfg):
    d.h(2, "Operating conditions")
    v = [c["vdd"] for c in corners_d]
    t = [c["temp"] for c in corners_d]
    d.p("Rated for vdd %s to %s V and %s to %s C, on the kit's predictive 7 nm FinFET models"
        % (fmt(min(v)), fmt(max(v)), fmt(min(t)), fmt(max(t))),
        "(kit %s). The sign-off runs every row at these corners (signoff/inskew.limits.toml);"
        % cfg.get("kit", "asap7"),
        "rscale and cscale multiply every resistor and capacitor, wire every wire load",
        "(0.15 fF local, 1 fF between leaves):")
    rows = []
    for c in corners_d:
        pr = c.get("params", {})
        rows.append([c["name"], c["process"], fmt(c["vdd"]), fmt(c["temp"]),
                     fmt(pr.get("rscale", 1)), fmt(pr.get("cscale", 1)), fmt(pr.get("wire", 1))])
    d.table(["corner", "process", "vdd (V)", "temperature (C)", "rscale", "cscale", "wire"], rows)
    d.p("The other points of the rating (a process with the other supply or temperature end,",
        "R and C apart) are not run by the sign-off: see What was not run.")


def section_reference(d, run, refs, C):
    d.h(2, "Reference input")
    allr = [r for b in refs.values() for r in b]
    per = [r for r in allr if r.get("period")]
    if not per:
        fail("no periodic reference source in the run's decks")
    loop = [r for r in refs.get("loop", []) if r["deck"].split(os.sep)[2] == "loop"]
    if not loop:
        fail("the run's closed-loop decks (loop/CORNER/loop/*.sp) drive no reference")
    periods = sorted({round(r["period"] * 1e9, 6) for r in per})
    duties = sorted({round(100 * r["duty"], 3) for r in per if r.get("duty") is not None})
    edges = [e for r in allr for e in r["edges"]]
    d.p("Every row holds for the reference as the benches drive it, and only for that:")
    rows = []
    for b in sorted(refs):
        rs = refs[b]
        pr = [r for r in rs if r.get("period")]
        kinds = sorted({r["kind"] for r in rs})
        ed = [e for r in rs for e in r["edges"]]
        rows.append([b, str(len(rs)), ", ".join(kinds),
                     rng([e * 1e12 for e in ed], 3, "ps") if ed else "none (held still)",
                     rng([r["period"] * 1e9 for r in pr], 4, "ns") if pr else "none (a stop)",
                     rng([100 * r["duty"] for r in pr if r.get("duty") is not None], 4, "%")
                     if pr else "-"])
    d.table(["bench", "decks driving ref", "source", "edge time (0 to 100 %)", "period",
             "duty (high time at mid-swing)"], rows)
    lp = loop[0]
    d.p("The transistor loop (rows lock_transistor, ref_spur, power, model_error) runs on",
        "an ideal %s source: %s ps edges, period %s ns (%s MHz), %s %% duty."
        % (lp["kind"], "/".join(fmt(e * 1e12, 3) for e in lp["edges"]), fmt(lp["period"] * 1e9),
           fmt(1e-6 / lp["period"]), fmt(100 * lp["duty"])),
        "Over the run's %d decks that drive ref, the period is %s ns, the duty %s %% and the"
        % (len(allr), " or ".join(fmt(x, 6) for x in periods),
           " or ".join(fmt(x, 5) for x in duties)),
        "edges %s ps. The reference is an ideal source in every bench: it adds no jitter of"
        % rng([e * 1e12 for e in edges], 3),
        "its own, and the jitter rows exclude the reference's phase noise.")
    win = per_corner(run, C, lambda c: run.f("blocks", c, "phr_ns"))
    w45 = per_corner(run, C, lambda c: run.f("blocks", c, "phr_ns_d45"))
    w55 = per_corner(run, C, lambda c: run.f("blocks", c, "phr_ns_d55"))
    dpc = per_corner(run, C, lambda c: run.f("blocks", c, "nonovl_duty_pct", 2))
    d.p("Duty: the REF phase, in which the pump charge and Gm,NEG meet on C1 and Gm,INT",
        "integrates onto C3, is a window of its own width from the reference's rising edge",
        "(nonovl: a latch set by the edge and cleared by a MOS timer; design review R3-7); the",
        "reference's fall reaches neither phase. Its width sets R_eff and Gm,INT's charge.",
        "Measured on nonovl's transistors in this run (blocks phr_ns, phr_ns_d45, phr_ns_d55):",
        "%s ns at 50 %% duty, %s ns at 45 %%, %s ns at 55 %% (at %s; the largest change %s %%)."
        % (win, w45, w55, " / ".join(C), dpc),
        "The model takes the window measured at each duty; the rows bw_duty_low, bw_duty_high",
        "and peaking_duty give the bandwidth and peaking over N at 45 % and 55 % duty. The",
        "transistor loop and every other deck run at the duty of the table above.")


def section_rows(d, run, rows, wl, C):
    d.h(2, "Rows: every figure against its limit")
    d.p("Each row's figure at each corner it is judged at (values.csv of the run), its",
        "limit, its margin (signed, in the row's unit: inside the limit is positive) at the",
        "worst corner, the same margin with every wire load doubled (docs/wireload.md), and",
        "signoff's status (table.md). Rows the run did not measure carry their pending",
        "reason (signoff/pending).")
    wt = wl[0] if wl else None
    for origin, title in (("specification", "The specification's rows (signoff/inskew.limits.toml)"),
                          ("project", "The project's own rows (signoff/inskew.toml), each "
                                      "guarding a design-review finding (docs/review.md)")):
        d.h(3, title)
        out = []
        notes = []
        for r in [x for x in rows if x.origin == origin]:
            cells = []
            ms = []
            for c in C:
                if c not in r.corners:
                    cells.append("")
                    continue
                v = run.value(r.name, c)
                cells.append(run.cell(r.name, c))
                if v is not None:
                    ms.append((r.margin(v), c))
            if ms:
                marg = worst_text(ms)
                miss = [c for c in r.corners if run.value(r.name, c) is None]
                if miss:
                    marg += ", %s not judged" % "/".join(miss)
            else:
                marg = "not judged"
            if wt is None:
                w2 = "not run"
            else:
                wm = [(wt[(r.name, c)], c) for c in r.corners
                      if (r.name, c) in wt and wt[(r.name, c)] is not None]
                absent = [c for c in r.corners if (r.name, c) not in wt]
                blank = [c for c in r.corners if (r.name, c) in wt and wt[(r.name, c)] is None]
                if wm:
                    w2 = worst_text(wm)
                    if blank:
                        w2 += ", %s not printed" % "/".join(blank)
                    if absent:
                        w2 += ", %s not in the wire-load run" % "/".join(absent)
                elif blank:
                    w2 = "not printed"
                else:
                    w2 = "not in the wire-load run"
            st = run.status[r.name]
            reason = run.pending_reason(r.name)
            if reason and any(run.value(r.name, c) is None for c in r.corners):
                notes.append("**%s** not measured%s: %s" % (
                    r.name, "" if all(run.value(r.name, c) is None for c in r.corners) else
                    " at " + "/".join(c for c in r.corners if run.value(r.name, c) is None),
                    reason))
            elif reason:
                st += " (pending)"
            out.append(["%s: %s" % (r.name, r.about.replace("|", "/")), r.limit(), r.unit]
                       + cells + [marg, w2, st])
        d.table(["row", "limit", "unit"] + C + ["margin, worst", "margin at wire = 2", "status"], out)
        for n in notes:
            d.p(n)
    d.p("\"(pending)\": the row fails and is on signoff/pending; the sections below say what",
        "it means for an integrator.")


def section_loop(d, run, C):
    d.h(2, "Loop set-up at every N (blocks bench)")
    d.p("The loop model fitted to the corner's block runs, with the RTL from reset choosing",
        "band and pump code as the product does (rtl/ctrl.sv in Icarus):")
    rows = []
    Ns = sorted({int(k[len("bw_mhz_n"):]) for k in run.logs["blocks"][C[0]] if k.startswith("bw_mhz_n")})
    if not Ns:
        fail("blocks prints no bw_mhz_nN")
    for n in Ns:
        rows.append([str(n),
                     per_corner(run, C, lambda c: run.f("blocks", c, "bw_mhz_n%d" % n)),
                     per_corner(run, C, lambda c: run.f("blocks", c, "peaking_db_n%d" % n, 3)),
                     per_corner(run, C, lambda c: run.f("blocks", c, "lock_us_n%d" % n)),
                     per_corner(run, C, lambda c: "%s, %s" % (run.f("blocks", c, "band_n%d" % n),
                                                              run.f("blocks", c, "code_n%d" % n))),
                     per_corner(run, C, lambda c: run.f("blocks", c, "trim_d_n%d" % n))])
    cs = " / ".join(C)
    d.table(["N", "bandwidth (MHz) " + cs, "peaking (dB) " + cs, "lock from reset (us) " + cs,
             "band, pump code " + cs, "trim count D " + cs], rows)
    d.h(2, "Transistor loop at N = 16 (loop bench)")
    d.p("The whole top on transistors, started near lock with a phase step, at the band and",
        "pump code the logic chose with the model; the figures over the last 100 ns:")
    items = [("band, pump code", lambda c: "%s, %s" % (run.f("loop", c, "loop_band"),
                                                        run.f("loop", c, "loop_code"))),
             ("pump current (uA)", lambda c: run.f("loop", c, "loop_icp_ua")),
             ("output frequency (GHz)", lambda c: run.f("loop", c, "freq_ghz", 6)),
             ("frequency error (ppm)", lambda c: run.f("loop", c, "freq_err_ppm")),
             ("static phase error, fb after the delayed reference (ps)",
              lambda c: run.f("loop", c, "phase_err_ps")),
             ("reference spur (dBc)", lambda c: run.f("loop", c, "spur_dbc")),
             ("supply power (mW)", lambda c: run.f("loop", c, "power_mw")),
             ("phase step (ps)", lambda c: run.f("loop", c, "model_step_ps")),
             ("settling to 10 %, transistors / model (ns)",
              lambda c: "%s / %s" % (run.f("loop", c, "settle_tr_ns"), run.f("loop", c, "settle_model_ns"))),
             ("model against transistors (%)", lambda c: run.f("loop", c, "model_err_pct"))]
    d.table(["figure"] + C, [[n] + [fn(c) for c in C] for n, fn in items])
    d.h(3, "Block figures (blocks bench)")
    items = [("KVCO_I chord vlo..vhi, band 0 / 3 / 7 (GHz/V)",
              lambda c: " / ".join(run.f("blocks", c, "kvco_b%d" % b) for b in (0, 3, 7))),
             ("KVCO_P near 4 GHz (GHz/V)", lambda c: run.f("blocks", c, "kvcop_ghz_v")),
             ("pump current, code 0 / 8 / 15 (uA)",
              lambda c: " / ".join(run.f("blocks", c, "icp_ua_c%d" % k) for k in (0, 8, 15))),
             ("Gm,NEG / Gm,INT in the REF window (uS)",
              lambda c: "%s / %s" % (run.f("blocks", c, "gmneg_us"), run.f("blocks", c, "gmint_us"))),
             ("filter k1 / a (the model's)",
              lambda c: "%s / %s" % (run.f("blocks", c, "lf_k1"), run.f("blocks", c, "lf_a", 3))),
             ("R_eff (kohm)", lambda c: run.f("blocks", c, "r_eff_kohm")),
             ("zero f_z (MHz)", lambda c: run.f("blocks", c, "fz_mhz")),
             ("PFD reference delay / reset pulse (ps)",
              lambda c: "%s / %s" % (run.f("blocks", c, "pfd_delay_ps", 3), run.f("blocks", c, "pfd_reset_ps", 3))),
             ("lock window (ps)", lambda c: run.f("blocks", c, "lockwin_window_ps", 3)),
             ("vint's preset time constant (ns)", lambda c: run.f("blocks", c, "preset_tau_ns", 3)),
             ("static phase error, nominal devices (ps)", lambda c: run.f("blocks", c, "spe_ps", 3))]
    d.table(["figure"] + C, [[n] + [fn(c) for c in C] for n, fn in items])


def section_noise(d, run, C):
    d.h(2, "Jitter and phase noise (noise bench, an estimate)")
    com = [x for x in run.comments["noise"][C[0]] if x.startswith("# jitter_ps is an estimate")]
    d.p("Integrated jitter over 1 to 125 MHz at 4 GHz (N = 16), each source's part; the parts",
        "add in power. The bench says: \"%s\"." % com[0].lstrip("# ") if com else "add in power.")
    rows = [["all (jitter_ps)"] + [run.f("noise", c, "jitter_ps", 3) for c in C]]
    for s, what in NOISE_SOURCES:
        rows.append(["%s: %s" % (s, what)] + ["%s (%s %%)" % (run.f("noise", c, "jitter_%s_ps" % s, 3),
                                                               run.f("noise", c, "share_%s_pct" % s, 3))
                                              for c in C])
    rows.append(["L(1 MHz) free-running / in loop (dBc/Hz)"] +
                ["%s / %s" % (run.f("noise", c, "l1m_free_dbc"), run.f("noise", c, "l1m_loop_dbc")) for c in C])
    d.table(["source (jitter ps, share)"] + C, rows)


def section_spread(d, run, C):
    d.h(2, "Spread over dies (spread and quad benches)")
    qc = [x for x in run.comments["quad"][C[0]] if x.startswith("# quad: mismatch")]
    nseed = len([k for k in run.logs["spread"][C[0]] if re.fullmatch(r"bw_min_mhz_s\d+", k)])
    if not nseed:
        fail("spread prints no bw_min_mhz_sK")
    d.p("The kit has no mismatch models: both benches give every device of the leaves they",
        "seed a threshold offset over fixed seeds (%s). The spread bench seeds bias, gm and"
        % (qc[0].lstrip("# ") if qc else "quad bench"),
        "cp (%d seeds) and takes each die's pump current, k1 and a through the model with"
        % nseed,
        "the code the logic picks at every N; the quad bench seeds the ring and the",
        "quadrature generator (%s dies, two sets of 16), no trim."
        % per_corner(run, C, lambda c: run.f("quad", c, "quad_seeds")))
    rowmap = [("bw_mismatch_low", "least bandwidth over dies and N (MHz)"),
              ("bw_mismatch_high", "greatest bandwidth over dies and N (MHz)"),
              ("peaking_mismatch", "greatest peaking over dies and N (dB)"),
              ("static_phase_mismatch", "static phase error, gm's seeds (ps)"),
              ("static_phase_supply_ends", "the same at the supply ends (ps)"),
              ("static_phase_die", "static phase error of each die's own model (ps)"),
              ("lock_time_mismatch", "lock from reset with the worst die (us)"),
              ("quad_spacing", "quadrature spacing error, rising edges (ps)")]
    rows = []
    for name, what in rowmap:
        r = run.rows.get(name)
        if r is None:
            fail("row %s, which the spread section reads, is in no limits file" % name)
        rows.append(["%s: %s" % (name, what), r.limit()] +
                    [run.cell(name, c) for c in C])
    figs = [("spread", "icpreff_sigma_pct", "Icp x R_eff, rms spread over the dies (%)"),
            ("spread", "icp_sigma_pct", "Icp (mean of UP and DN at the code of N = 16) (%)"),
            ("spread", "reff_sigma_pct", "R_eff (%)"),
            ("spread", "dn_up_sigma_pct", "DN over UP (%)"),
            ("spread", "gmneg_die_sigma_pct", "Gm,NEG of each die, its own bias (%)"),
            ("spread", "gmint_die_sigma_pct", "Gm,INT of each die (%)"),
            ("spread", "ibcp_die_sigma_pct", "the replica's ibcp over (vhi - vlo) (%)"),
            ("spread", "gmneg_sigma_pct", "Gm,NEG, gm's seeds on the nominal bias (%)"),
            ("spread", "gmint_sigma_pct", "Gm,INT, gm's seeds on the nominal bias (%)"),
            ("spread", "spe_sigma_ps", "static phase error, gm's seeds, rms (ps)"),
            ("quad", "spacing_fall_err_ps", "quadrature spacing error, falling edges (ps)"),
            ("quad", "spacing_err_set1_ps", "quadrature spacing error, set 1's 16 dies (ps)"),
            ("quad", "spacing_err_set2_ps", "quadrature spacing error, set 2's 16 dies (ps)"),
            ("quad", "seeds_other_band", "quad dies set to 4 GHz on another band")]
    for b, k, what in figs:
        rows.append(["%s.%s: %s" % (b, k, what), ""] + [run.f(b, c, k, 3) for c in C])
    rows.append(["spread: Icp x R_eff, nominal / least / greatest die (V)", ""] +
                ["%s / %s / %s" % (run.f("spread", c, "icpreff_nom_v", 3),
                                   run.f("spread", c, "icpreff_seed_min_v", 3),
                                   run.f("spread", c, "icpreff_seed_max_v", 3)) for c in C])
    rows.append(["spread: bandwidth of the nominal die over N (MHz)", ""] +
                ["%s to %s" % (run.f("spread", c, "bw_nom_min_mhz"), run.f("spread", c, "bw_nom_max_mhz"))
                 for c in C])
    d.table(["figure", "limit"] + C, rows)
    d.p("Read plainly: the bandwidth trim counts the ring alone, so the pump current's",
        "spread from die to die goes straight into the bandwidth. On these seeds the",
        "bandwidth over dies spans %s MHz against the 7 to 13 MHz of the nominal rows."
        % rng([run.value(n, c) for n in ("bw_mismatch_low", "bw_mismatch_high") for c in C
               if run.value(n, c) is not None]),
        "An integrator cannot rely on the bandwidth, peaking or static phase error rows of",
        "a single die until the spread rows are met.")


def section_sequence(d, run, cnt, C):
    d.h(2, "Start-up and calibration sequence")
    T = run.T_ns
    s_set, s_len = cnt["search"]
    t_set, t_len = cnt["trim"]
    w_len = cnt["window"][1]
    steps = cnt["bits"] + 1
    rows = [
        ["BIAS (0)", "bias and vint settle; divider and PFD in reset, preset at vmid, hold, pump off",
         "%d" % cnt["bias"], fmt(cnt["bias"] * T / 1e3, 3)],
        ["SEARCH (1)", "%d binary trials + 1 neighbour count, each %d settle + %d counted; the count "
         "nearer %d wins" % (cnt["bits"], s_set, s_len, cnt["target"]),
         "%d x (%d + %d) = %d" % (steps, s_set, s_len, steps * (s_set + s_len)),
         fmt(steps * (s_set + s_len) * T / 1e3, 3)],
        ["TRIM (2)", "counts at vlo, then vhi, each %d settle + %d counted; back to vmid"
         % (t_set, t_len),
         "2 x (%d + %d) + %d = %d" % (t_set, t_len, cnt["back"], 2 * (t_set + t_len) + cnt["back"]),
         fmt((2 * (t_set + t_len) + cnt["back"]) * T / 1e3, 3)],
        ["CLOSE (3)", "preset off, pump on: pull-in; lock after %d good windows of %d (count %d..%d, "
         "no early or late)" % (cnt["good"], w_len, cnt["cnt_lo"], cnt["cnt_hi"]),
         "pull-in + %d x %d = %d +" % (cnt["good"], w_len, cnt["good"] * w_len),
         fmt(cnt["good"] * w_len * T / 1e3, 3) + " + pull-in"],
        ["LOCKED (4)", "lock high; %d bad windows in a row: back to BIAS (a full relock)" % cnt["bad"],
         "", ""],
    ]
    fixed = cnt["bias"] + steps * (s_set + s_len) + 2 * (t_set + t_len) + cnt["back"] + cnt["good"] * w_len
    fixed7 = fixed - (s_set + s_len)
    d.p("From reset (rtl/seq.sv; the counts from rtl/ctrl.sv, band_search.sv, bw_trim.sv and",
        "lock_det.sv, in reference cycles of %s ns):" % fmt(T))
    d.table(["state (STATUS.state)", "what happens", "reference cycles", "us"], rows)
    lk = {c: [run.fig("blocks", c, k) for k in run.logs["blocks"][c] if k.startswith("lock_us_n")] for c in C}
    d.p("The fixed counts add to %d cycles (%s us), or %d (%s us) when the search keeps band 7"
        % (fixed, fmt(fixed * T / 1e3, 3), fixed7, fmt(fixed7 * T / 1e3, 3)),
        "and so skips the neighbour's count; each count also waits for its clock-domain",
        "handshake, and CLOSE for the pull-in. Lock from reset as measured (the RTL with each",
        "corner's model, the figures of row lock_time): %s us over N = 12..18 at %s."
        % (" / ".join(rng(lk[c]) for c in C), " / ".join(C)),
        "No lock within %d cycles (%s us) of CLOSE: back to BIAS with EVENTS.lock_tmo."
        % (cnt["lock_tmo"], fmt(cnt["lock_tmo"] * T / 1e3, 3)),
        "A write of N (in range) or of CTRL.restart starts over from BIAS with the divider",
        "reset; band_ovr and code_ovr skip the search or the trim.")


def section_registers(d, regs, rvals, ev_bits, err_bits, iface, iface_path):
    d.h(2, "Register map")
    head, trs = md_table(iface, "| addr | name | access | bits | reset |", iface_path)
    reset_of = {"CTRL": 0 if all(rvals.get(k) == 0 for k in ("band_ovr", "code_ovr", "open_loop")) else None,
                "N": rvals.get("n_val"), "BAND_OVR": rvals.get("band_ovr_val"),
                "CODE_OVR": rvals.get("code_ovr_val"), "EVENTS": rvals.get("events")}
    out = []
    names = set()
    for cells in trs:
        a = int(cells[0])
        r = regs.get(a)
        if r is None or r["name"] != cells[1]:
            fail("%s: register %s at %s; rtl/regs.sv has %s there"
                 % (iface_path, cells[1], cells[0], r and r["name"]))
        if r["access"] != cells[2]:
            fail("%s: %s is %s; rtl/regs.sv makes it %s" % (iface_path, cells[1], cells[2], r["access"]))
        if cells[4] and reset_of.get(cells[1]) is not None and int(cells[4]) != reset_of[cells[1]]:
            fail("%s: %s resets to %s; rtl/regs.sv resets it to %d"
                 % (iface_path, cells[1], cells[4], reset_of[cells[1]]))
        if r["write"]:
            lo = re.search(r"wdata >= (\d+)", r["write"])
            hi = re.search(r"wdata <= (\d+)", r["write"])
            if hi and ("%s..%s" % (lo.group(1) if lo else "0", hi.group(1))) not in cells[3]:
                fail("%s: %s's bits say %r; rtl/regs.sv takes %s"
                     % (iface_path, cells[1], cells[3][:60], r["write"]))
        names.add(cells[1])
        rb = ", ".join("%s %s" % (b, s) for b, s in r["read"])
        wr = ("taken when %s, else refused" % r["write"]) if r["write"] else "refused (read-only)"
        out.append([cells[0], cells[1], cells[2], cells[3], cells[4] or "-", rb, wr])
    if names != {r["name"] for r in regs.values()}:
        fail("%s's register table and rtl/regs.sv's registers differ" % iface_path)
    d.p("Eight 8-bit registers on a synchronous bus clocked by the reference (addr, wdata,",
        "we; rdata registered, one cycle behind addr). The bits as docs/interfaces.md gives",
        "them; address, access, reset and the read-back layout checked against or taken from",
        "rtl/regs.sv:")
    d.table(["addr", "name", "access", "bits", "reset", "read-back (rtl/regs.sv)", "a write is"], out)
    evs = ", ".join("%d %s" % (i, n) for i, n in enumerate(ev_bits))
    d.p("A refused write keeps the old value and sets EVENTS bit 0 (%s). EVENTS bits (rtl/regs.sv):"
        % ev_bits[0], "%s; sticky until CTRL.err_clr. STATUS.error is the OR of EVENTS bits %d:%d." % (evs, err_bits[0], err_bits[1]))


def section_lor(d, run, cnt, smoke, C):
    d.h(2, "Loss of reference and the held frequency")
    d.p("lor_det, clocked by the divided output, watches a toggle that the reference domain",
        "makes at f_ref / 4 and sets lor on the %s divided cycle in a row with no change"
        % ordinal(cnt["quiet"]),
        "(rtl/lor_det.sv). lor at once drives hold (both Gm windows shut, SW1 open), stops the",
        "pump (cp_en) and clears lock, from the clock that still runs (rtl/ctrl.sv). In the",
        "RTL smoke test of this run (make lint, a stand-in ring at N = 16): %s." % smoke,
        "When the reference returns, the sequencer sees lor, resets the divider (which",
        "clears lor) and starts a fresh search: a full lock from reset.")
    rows = []
    for stop in ("low", "high"):
        rows.append(["held frequency 2 us after the reference stops %s, worst of vint at vlo, "
                     "vmid, vhi (ppm)" % stop] +
                    [run.f("blocks", c, "holdover_ppm_%s" % stop, row="holdover_ppm") for c in C])
        rows.append(["of it, vprop's drift / up to 10 ns after lor (mV), stopped %s" % stop] +
                    ["%s / %s" % (run.f("blocks", c, "hold_vprop_drift_mv_%s" % stop, row="holdover_ppm"),
                                  run.f("blocks", c, "hold_vprop_lor_mv_%s" % stop, row="holdover_ppm"))
                     for c in C])
    r = run.rows["holdover_ppm"]
    rows.append(["row holdover_ppm (%s)" % r.limit()] +
                [run.cell("holdover_ppm", c) for c in C])
    d.table(["figure (blocks bench, bench/blk_hold.py)"] + C, rows)
    worst = [(run.value("holdover_ppm", c), c) for c in C if run.value("holdover_ppm", c) is not None]
    over = [c for v, c in worst if r.margin(v) < 0]
    d.p("Stated plainly, as measured: after the reference stops, the output keeps running",
        "open loop and its frequency moves by the held figures above in the first 2 us; %s."
        % ("it stays within %s ppm at every corner" % fmt(r.max) if not over else
           "it moves by more than %s ppm at %s (up to %s ppm)"
           % (fmt(r.max), ", ".join(over), fmt(max(worst)[0]))),
        "Beyond 2 us nothing is measured. The reference stopped low and stopped high are one",
        "run of the filter path (bench/blk_hold.py): nonovl answers rising edges only (R3-7),",
        "so both stops give the last edge's REF window and SW phase and nothing after it.",
        "Logic cases of this run: %s." % logic_cases(run, ("dr2_dr15_ref_stopped_low",
                                                          "dr2_dr15_ref_stopped_high",
                                                          "r3_5_pump_off_on_lost_reference",
                                                          "dr1_lor_quiet_while_locked")))


def logic_cases(run, names):
    res = {}
    for line in run.comments["logic"][run.rows["logic_failures"].corners[0]]:
        m = re.match(r"^# case (\w+): (pass|FAIL)(.*)$", line)
        if m:
            res[m.group(1)] = m.group(2) + m.group(3)
    out = []
    for n in names:
        if n not in res:
            fail("logic/tt/command.log has no case %s" % n)
        out.append("%s %s" % (n, res[n]))
    return "; ".join(out)


def section_drift(d, run, cnt, C):
    d.h(2, "Supply and temperature drift after lock")
    rows = []
    pat = re.compile(r"^# drift (supply|temp), chosen at \{'vdd': ([\d.]+), 'temp': ([-\d.]+)\}, "
                     r"needed at \{'vdd': ([\d.]+), 'temp': ([-\d.]+)\}: N = (\d+), band (\d), "
                     r"vint ([\d.]+) V$")
    for c in C:
        for line in run.comments["blocks"][c]:
            if line.startswith("# drift "):
                m = pat.match(line)
                if not m:
                    fail("blocks/%s/command.log: drift line not understood: %r" % (c, line))
                rows.append([c, m.group(1), "%s V, %s C" % (m.group(2), m.group(3)),
                             "%s V, %s C" % (m.group(4), m.group(5)), m.group(6), m.group(7), m.group(8)])
    if not rows:
        fail("blocks prints no drift lines")
    d.p("A band is chosen at one end of the rating and frozen; the vint the loop then needs",
        "at the other end (blocks bench, bench/blk_drift.py):")
    d.table(["corner", "moved", "band chosen at", "needed at", "N", "band", "vint needed (V)"], rows)
    rr = []
    for name in ("drift_supply", "drift_temperature"):
        r = run.rows[name]
        rr.append(["%s: %s" % (name, r.about), r.limit()] +
                  [run.cell(name, c) for c in C])
    d.table(["row", "limit"] + C, rr)
    miss = [(n, c) for n in ("drift_supply", "drift_temperature") for c in C
            if run.value(n, c) is not None and run.rows[n].margin(run.value(n, c)) < 0]
    if miss:
        lead = ("Stated plainly: the margin is negative (%s), so a die that locked at one end of"
                " the rating needs, at the other end, a vint outside the band's useful span"
                % ", ".join("%s at %s" % x for x in miss))
    else:
        lead = ("Stated plainly: the margins are inside their rows at every corner; were one"
                " negative, a die that locked at one end of the rating would need, at the"
                " other end, a vint outside the band's useful span")
    d.p(lead + ", and the loop cannot hold the frequency there. What follows is the",
        "logic's answer, run with the model and not on transistors: the lock detector drops",
        "lock after %d bad windows of %d cycles and the sequencer starts again from BIAS"
        % (cnt["bad"], cnt["window"][1]),
        "(EVENTS.lock_lost): a full search and trim, lock low and the output stepping",
        "through trial bands for as long as a lock from reset (row lock_time), then lock on",
        "the band the new conditions need. Logic cases of this run: %s."
        % logic_cases(run, ("l4_drift_beyond_range_relocks", "l4_small_drift_keeps_lock")),
        "No run moves supply and temperature together, and no transistor run drifts a",
        "locked loop.")


def section_power(d, run, C):
    d.h(2, "Power by block")
    def u(c, k):
        return run.fig("blocks", c, k) / 1e3
    rows = []
    sums = {}
    for c in C:
        ringq = run.fig("blocks", c, "ring_power_mw")
        quad = run.fig("blocks", c, "quad_power_mw")
        parts = [("ring leaf (ring_power_mw - quad_power_mw)", ringq - quad),
                 ("quadrature generator with its loads (quad_power_mw)", quad),
                 ("bias (bias_power_uw)", u(c, "bias_power_uw")),
                 ("gm (gm_power_uw)", u(c, "gm_power_uw")),
                 ("pump, idle at code 10 (cp_power_c10_uw)", u(c, "cp_power_c10_uw")),
                 ("nonovl (nonovl_uw)", u(c, "nonovl_uw")),
                 ("PFD (pfd_uw)", u(c, "pfd_uw")),
                 ("lockwin (lockwin_uw)", u(c, "lockwin_uw"))]
        sums[c] = (parts, sum(x for _, x in parts))
    names = [n for n, _ in sums[C[0]][0]]
    for i, n in enumerate(names):
        rows.append([n] + [fmt(sums[c][0][i][1] * 1e3, 4) for c in C])
    rows.append(["pump, idle at code 15 (cp_power_uw; not in the sum)"] +
                [run.f("blocks", c, "cp_power_uw") for c in C])
    rows.append(["**sum of the blocks above**"] + [fmt(sums[c][1] * 1e3, 4) for c in C])
    rows.append(["**the whole top in the transistor loop at N = 16 (loop power_mw)**"] +
                [fmt(run.fig("loop", c, "power_mw") * 1e3, 4) for c in C])
    rows.append(["difference, blocks - loop"] +
                [signed((sums[c][1] - run.fig("loop", c, "power_mw")) * 1e3, 3) for c in C])
    rows.append(["ring measured at: band, vint (V), GHz (blocks)"] +
                ["%s, %s, %s" % (run.f("blocks", c, "settle4_band"), run.f("blocks", c, "settle4_vint", 3),
                                 run.f("blocks", c, "ring_power_f_ghz", 5)) for c in C])
    rows.append(["loop runs at: band, vint at the start (V), pump code"] +
                ["%s, %s, %s" % (run.f("loop", c, "loop_band"), run.f("loop", c, "loop_vint0_v", 3),
                                 run.f("loop", c, "loop_code")) for c in C])
    d.p("Supply power in uW at 4 GHz, each block on its own supply in the blocks bench, and",
        "the whole top in the transistor loop (the row power is judged on the loop at tt):")
    d.table(["block (figure)"] + C, rows)
    same = [c for c in C if run.fig("blocks", c, "settle4_band") == run.fig("loop", c, "loop_band")]
    diff = [c for c in C if c not in same]
    d.p("Why the sum and the loop differ (from the benches' code):",
        "(1) ring_power_mw is the supply power of the ring and the quadrature generator",
        "together (bench/blk_vco.py, measure(): (i(vdd) + i(vddq)) x vdd), so the ring leaf",
        "alone is ring_power_mw - quad_power_mw, as in the table; adding quad_power_mw to",
        "ring_power_mw counts the quadrature generator twice.",
        "(2) The VCO bench measures the ring at its own band and vint nearest 4 GHz",
        "(settle_point on its tuning table, vint and vprop from ideal sources), not at the",
        "band the logic chose for the loop; a starved ring's current follows its starving",
        "gate, so the ring's figure moves with the band and vint.",
        ("The two points differ at %s and agree at %s, where the sum is within %s uW of the loop."
         % (", ".join(diff), ", ".join(same),
            " / ".join(fmt(abs(sums[c][1] - run.fig("loop", c, "power_mw")) * 1e3, 2) for c in same))
         if same and diff else
         "The two points differ at every corner." if diff else
         "The two points agree at every corner."),
        "(3) The pump's figures are idle (both currents in the dump) at codes 10 and 15,",
        "not the loop's code with its pulses. (4) The divider, dtlf's preset ladder and the",
        "control logic have no block figure in the run: the divider runs in the loop's",
        "total only, and the logic is not simulated on transistors or gates at all.")


def section_plots(d, copies, C):
    d.h(2, "Plots")
    d.p("Drawn by the benches in the run above and copied here by make datasheet:")
    for src, dst in copies:
        d.p("![%s](%s) docs/%s (the run's %s)" % (dst, dst, dst, src))


def section_not_run(d, run, wl, refs, pending, C):
    d.h(2, "What was not run")
    notes = sorted({n for ch in run.report.get("checks", {}).values() for n in ch.get("notes", [])
                    if "no layout extracted" in n})
    items = [
        "No layout of the analog part: on this kit nothing analog is drawn. %s The doubled "
        "wire load (wire = 2, docs/wireload.md) is its stand-in: %s." % (
            ("signoff notes: \"%s\"." % notes[0]) if notes else "",
            "not run yet (signoff/pending: %s)" % pending.get("wireload", "")
            if wl is None else "its margins are in the rows' table"),
        "No LVS of the logic; %s" % (
            "the routed logic's flow ran (rows flow_*)." if "flow" in run.logs else
            "the routed logic (the OpenROAD flow on ctrl) was not run: %s" % pending.get(
                "flow", pending.get("inskew:spec:flow_setup", "no flow folder in the run"))),
        "No mismatch models in the kit: the quad and spread benches seed a 10 mV threshold "
        "offset per device over fixed seeds; the other benches run nominal devices.",
        "No transistor run at a reference duty of 45 %% or 55 %% but nonovl's own (blocks, "
        "pfd_nonovl_d45 and _d55): the duty rows (design review R3-7) are the model's with the "
        "window measured there; the transistor loop's decks run at %s %% duty." % " or ".join(sorted({
            fmt(100 * r["duty"], 4) for r in refs.get("loop", []) if r.get("duty") is not None})),
        "No reference jitter, and no edge slower than the benches' (see Reference input).",
        "Points of the rating off the three corners run only in design runs, never in the "
        "sign-off. Found there and on signoff/pending: " + "; ".join(
            "%s: %s" % (k, v) for k, v in pending.items() if k.startswith("rating-")) + ".",
        "The control logic and the transistor top never run together in the sign-off: the transistor loop "
        "takes the band and pump code that the RTL chose with the model, with cp_en, hold and "
        "preset as fixed sources; the RTL runs only with the model (blocks, spread, logic "
        "benches). The top (spice/inskew.spice) has no fb port, so ctrl's clk_div has no pin "
        "to connect to; the loop bench reads the divider's output inside the top.",
        "No row judges supply noise, supply steps or the power-up ramp; the blocks bench "
        "prints only vint's distance from its preset level at the end of the bias wait after a "
        "power-up from 0 V (preset_powerup_mv): %s mV at %s." % (
            per_corner(run, C, lambda c: run.f("blocks", c, "preset_powerup_mv", 3)), " / ".join(C)),
        "The jitter figures are an estimate of the hybrid model from each source's .noise "
        "and the ring's impulse sensitivity, not a transient noise run of the loop.",
    ]
    other = [(k, v) for k, v in pending.items() if ":" not in k and not k.startswith("rating-")
             and k not in ("flow", "wireload", "datasheet")]
    for k, v in other:
        items.append("%s (signoff/pending): %s" % (k, v))
    for it in items:
        d.lines.append("- " + it)
    d.lines.append("")


# ---------------------------------------------------------------- plots, smoke logs

def plan_plots(run, C, plots_dir, pending):
    out = []
    for src, dst in PLOTS:
        for c in (C if "CORNER" in src else [None]):
            s = src.replace("CORNER", c) if c else src
            t = dst.replace("CORNER", c) if c else dst
            path = os.path.join(run.spec, s)
            if s.startswith("flow/") and not os.path.isdir(os.path.join(run.spec, "flow")):
                flow_rows = [r for r in run.rows.values() if r.bench == "flow"]
                if not all(run.pending_reason(r.name) for r in flow_rows):
                    fail("the run has no flow folder and not every flow row is on "
                         "signoff/pending")
                continue
            need(path)
            out.append((s, t))
    return out


def loop_period_ns(refs):
    """The reference period (ns) of the run's closed-loop decks (loop/CORNER/loop/*.sp):
    the cycle every count of the sequence is timed in."""
    loop = [r for r in refs.get("loop", []) if r["deck"].split(os.sep)[2] == "loop"
            and r.get("period")]
    if not loop:
        fail("the run's closed-loop decks (loop/CORNER/loop/*.sp) drive no periodic reference")
    per = {round(r["period"] * 1e15) for r in loop}
    if len(per) != 1:
        fail("the closed-loop decks run two reference periods: %s fs" % sorted(per))
    return loop[0]["period"] * 1e9


def smoke_logs(build):
    """The loss-of-reference timing of make lint's RTL smoke test in the run: each case's
    'hold N divided cycles after the last reference edge', with the log's clk_div skew."""
    pat = os.path.join(build, "rtl", "smoke_skew*.log")
    paths = sorted(glob.glob(pat))
    if not paths:
        fail("missing file: %s (make lint's RTL smoke test)" % pat)
    found = []
    for p in paths:
        lines = read(p).splitlines()
        head = re.match(r"^rtl smoke test .*skew (\d+) ps", lines[0]) if lines else None
        if not head:
            fail("%s: first line names no skew" % p)
        case = None
        for line in lines:
            m = re.match(r"^case (\w+)$", line)
            if m:
                case = m.group(1)
            h = re.match(r"^\s+hold (\d+) divided cycles after the last reference edge$", line)
            if h:
                found.append((int(head.group(1)), case, int(h.group(1))))
    if not found:
        fail("%s: no 'hold N divided cycles after the last reference edge' line" % pat)
    return "hold %s divided cycles after the last reference edge (%s)" % (
        rng([k for _, _, k in found]),
        "; ".join("%s with clk_div %d ps behind: %d" % (c, s, k) for s, c, k in found))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build", help="the build folder of the sign-off run")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheet.md"))
    ap.add_argument("--wireload", default=os.path.join(ROOT, "docs", "wireload.md"))
    ap.add_argument("--plots", default=os.path.join(ROOT, "docs"), help="where the plots go")
    args = ap.parse_args()
    try:
        text, copies = build(args)
    except Fail as e:
        print("datasheet: %s" % e, file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1
    spec = os.path.join(args.build, "signoff", "inskew", "spec")
    os.makedirs(args.plots, exist_ok=True)
    for s, t in copies:
        shutil.copyfile(os.path.join(spec, s), os.path.join(args.plots, t))
    with open(args.out, "w", encoding="utf-8") as f:
        f.write(text)
    print("datasheet: %s from the run in %s (%d plots copied)" % (args.out, args.build, len(copies)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
