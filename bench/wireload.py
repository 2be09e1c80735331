"""make wireload: the layout stand-in. Runs the blocks, loop, noise, quad and spread benches at
wire = 1 and wire = 2 (every wire load doubled: 0.15 fF on each local net, 1 fF between blocks,
both x wire) at the corners named, and writes docs/wireload.md, every row's figure and margin
at both wire loads.

    python3 bench/wireload.py --corner tt [--corner ss ...] [--out build/wireload] [-j CORES]

One `signoff sim signoff/inskew.toml blocks loop noise quad spread --corner C --at wire=1,2`
per corner (signoff runs the benches; nothing here measures); each row's figure at each wire
load is what its bench printed in that run (spec/BENCH/C_wire_W/command.log), and
OUT/C/run.txt records the run (commit, date, wall time, exit status). The limits come from signoff/inskew.limits.toml
and the project's rows of signoff/inskew.toml. The margin is signed in the row's unit,
positive where the row is met: figure - min for a least, max - figure for a greatest (the
nearer of the two for a row with both). Moved is
the margin at 2 less the margin at 1. Every row of the five benches is printed at every corner
run, including rows that the sign-off judges at one corner only (ref_spur at ss, power at tt).

docs/wireload.md is generated here and is not edited by hand: the corners run now replace
their lines, and the lines of corners not run now are kept with their own Run line. A corner
whose bench printed no figure for a row at either wire load is written with the figures it
has (the row's figure blank, never a zero, and named in a list); the script exits non-zero when a sim
exits with anything but 0 or 1 (signoff's 1 is a row missed, which the table shows).
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CFG = "signoff/inskew.toml"
BENCHES = ("blocks", "loop", "noise", "quad", "spread")
HEADER = ("| Row | Corner | Limit | Unit | Wire 1 | Wire 2 | Margin at 1 | Margin at 2 "
          "| Moved |")
RUN = re.compile(r"^Run: make wireload CORNER=(?P<corners>[a-z ]+?) at commit "
                 r"(?P<commit>[0-9a-f]{7,40}), (?P<date>.+)$")
CORNERS = ("tt", "ss", "ff")


def rows():
    """Every [[spec]] row of the five benches, in the files' order: name, bench, limit."""
    out = []
    for path in ("signoff/inskew.limits.toml", CFG):
        with open(os.path.join(ROOT, path), "rb") as f:
            for s in tomllib.load(f).get("spec", []):
                bench = s["figure"].split(".", 1)[0]
                if bench not in BENCHES:
                    continue
                if "min" not in s and "max" not in s:
                    raise SystemExit("wireload: row %s has neither min nor max" % s["name"])
                out.append(dict(name=s["name"], bench=bench, fig=s["figure"].split(".", 1)[1],
                                lo=s.get("min"), hi=s.get("max"), unit=s.get("unit", "")))
    return out


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def run_corner(corner, out, cores, commit, dirty):
    """Both wire loads at one corner under signoff sim; writes OUT/CORNER/run.txt, the run's
    own record (command, commit, date, wall time, exit status)."""
    folder = os.path.join(out, corner)
    cmd = ["signoff", "sim", CFG, *BENCHES, "--corner", corner, "--at", "wire=1,2",
           "--out", folder]
    if cores:
        cmd += ["-j", str(cores)]
    print("# " + " ".join(cmd), flush=True)
    t0 = time.time()
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, corner + ".log"), "w") as log:
        status = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.time() - t0
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.txt"), "w") as f:
        f.write("commit = %s\ntree = %s\ndate = %s\nwall_s = %.0f\nstatus = %d\n"
                % (commit, "modified" if dirty else "clean", date, wall, status))


def read_corner(corner, out, table):
    """{(row, wire): figure} from each bench's own printout (`name = number` in
    OUT/CORNER/spec/BENCH/CORNER_wire_W/command.log), and the run's record."""
    folder = os.path.join(out, corner)
    rec_path = os.path.join(folder, "run.txt")
    if not os.path.isfile(rec_path):
        raise SystemExit("wireload: %s is missing: no run of corner %s in %s" % (rec_path, corner, out))
    rec = dict(l.split(" = ", 1) for l in open(rec_path).read().splitlines() if " = " in l)
    values, logs = {}, {}
    for bench in BENCHES:
        for wire in (1.0, 2.0):
            path = os.path.join(folder, "spec", bench, "%s_wire_%s" % (corner, wire), "command.log")
            figs = {}
            if os.path.isfile(path):
                for line in open(path).read().splitlines():
                    m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line.strip())
                    if m:
                        try:
                            figs[m.group(1)] = float(m.group(2))
                        except ValueError:
                            raise SystemExit("wireload: %s: unparsed line %r" % (path, line))
            else:
                print("# %s: no %s (that bench did not run)" % (corner, os.path.relpath(path, out)))
            logs[(bench, wire)] = figs
    for r in table:
        for wire in (1.0, 2.0):
            v = logs[(r["bench"], wire)].get(r["fig"])
            if v is not None:
                values[(r["name"], wire)] = v
    return values, rec


def fmt(x):
    return "" if x is None else "%.4g" % x


def margin(row, v):
    """Signed margin, positive where met; a row with both bounds takes the nearer."""
    if v is None:
        return None
    m = []
    if row["lo"] is not None:
        m.append(v - row["lo"])
    if row["hi"] is not None:
        m.append(row["hi"] - v)
    return min(m)


def limit_text(row):
    if row["lo"] is not None and row["hi"] is not None:
        return "%s to %s" % (fmt(row["lo"]), fmt(row["hi"]))
    if row["lo"] is not None:
        return "at least %s" % fmt(row["lo"])
    return "at most %s" % fmt(row["hi"])


def old_lines(path):
    """The table lines and Run lines of docs/wireload.md, by corner."""
    lines, runs = {}, {}
    if not os.path.isfile(path):
        return lines, runs
    in_table = False
    for s in open(path).read().splitlines():
        m = RUN.match(s)
        if m:
            for c in m.group("corners").split():
                runs[c] = s
            continue
        if s == HEADER:
            in_table = True
            continue
        if in_table and s.startswith("|") and not s.startswith("|---"):
            c = [x.strip() for x in s.strip("|").split("|")][1]
            lines.setdefault(c, []).append(s)
        elif in_table and not s.startswith("|"):
            in_table = False
    return lines, runs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", required=True,
                    help="a corner (tt, ss, ff), or several in one argument with spaces")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "wireload"))
    ap.add_argument("-j", type=int, default=None, help="cores for signoff sim")
    ap.add_argument("--doc", default=os.path.join(ROOT, "docs", "wireload.md"))
    ap.add_argument("--no-run", action="store_true",
                    help="write the table again from the runs already in --out (each corner's "
                         "run.txt names its run), e.g. after a row was added to the configuration")
    args = ap.parse_args()
    corners = [c for a in args.corner for c in a.split()]
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        raise SystemExit("wireload: unknown corner %s (tt, ss or ff)" % ", ".join(bad))
    commit = git("rev-parse", "--short=7", "HEAD")
    dirty = bool(git("status", "--porcelain"))
    table = rows()
    lines, runs = {}, {}
    failed, errors = [], []
    for c in corners:
        if not args.no_run:
            run_corner(c, args.out, args.j, commit, dirty)
        values, rec = read_corner(c, args.out, table)
        status, wall = int(rec["status"]), float(rec["wall_s"])
        runs[c] = "Run: make wireload CORNER=%s at commit %s, %s (%.0f min wall%s)" % (
            c, rec["commit"], rec["date"], wall / 60,
            "; the tree had uncommitted changes" if rec["tree"] != "clean" else "")
        if status not in (0, 1):
            errors.append(c)
        if status != 0:
            failed.append("%s: signoff sim exited %d (a row missed is exit 1; see %s.log)"
                          % (c, status, os.path.join(args.out, c)))
        lines[c] = []
        for r in table:
            v1, v2 = values.get((r["name"], 1.0)), values.get((r["name"], 2.0))
            m1, m2 = margin(r, v1), margin(r, v2)
            moved = None if m1 is None or m2 is None else m2 - m1
            if v1 is None or v2 is None:
                failed.append("%s: row %s not printed at wire = %s" % (
                    c, r["name"], " and ".join(w for w, v in (("1", v1), ("2", v2)) if v is None)))
            lines[c].append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                r["name"], c, limit_text(r), r["unit"], fmt(v1), fmt(v2), fmt(m1), fmt(m2),
                fmt(moved)))
        print("# %s: %d rows, %.0f s wall" % (c, len(table), wall), flush=True)
    # the other corners' lines, read now: a run of another corner may have written them
    keep, kept_runs = old_lines(args.doc)
    for c, ls in keep.items():
        if c not in lines:
            lines[c] = ls
            if c in kept_runs:
                runs[c] = kept_runs[c]
    moved, unprinted = [], []
    for c in CORNERS:
        for s in lines.get(c, []):
            cells = [x.strip() for x in s.strip("|").split("|")]
            if cells[8] and cells[6] and float(cells[6]) > 0:
                # rows met at wire = 1, ranked by the share of that margin that wire = 2 eats,
                # so that rows in different units compare
                moved.append((float(cells[8]) / float(cells[6]), cells[0], c, cells[6], cells[7],
                              cells[8], cells[3]))
            if not cells[4] or not cells[5]:
                unprinted.append("%s at %s (wire %s)" % (cells[0], c, " and ".join(
                    w for w, x in (("1", cells[4]), ("2", cells[5])) if not x)))
    moved.sort()
    with open(args.doc, "w") as f:
        f.write("# Inskew wire-load study (the layout stand-in)\n\n")
        f.write("Generated by `make wireload` (bench/wireload.py); do not edit by hand. On ASAP7 "
                "nothing analog is drawn, so every wire load is doubled (wire = 2: 0.3 fF on each "
                "local net, 2 fF on each net between blocks) to show how much margin a layout "
                "would eat. Each corner's figures come from one `signoff sim signoff/inskew.toml "
                "blocks loop noise quad spread --corner C --at wire=1,2` named by its Run line.\n\n")
        for c in CORNERS:
            if c in runs and c in lines:
                f.write(runs[c] + "\n\n")
        f.write("Margin: signed, in the row's unit, positive where the row is met (figure - "
                "limit for a least, limit - figure for a greatest, the nearer of the two for a "
                "row with both). Moved: the margin at "
                "wire = 2 less the margin at wire = 1. A blank is a figure the run did not "
                "print. Rows that the sign-off judges at one corner (ref_spur at ss, power at "
                "tt) are printed here at each corner run.\n\n")
        if moved:
            f.write("Largest losses of margin at wire = 2, among the rows met at wire = 1, as "
                    "a share of their margin at wire = 1:\n\n")
            for share, name, c, m1, m2, mv, unit in moved[:6]:
                f.write("- %s at %s: margin %s to %s %s (%s, %.0f %% of it)\n"
                        % (name, c, m1, m2, unit, mv, 100 * share))
            f.write("\n")
        if unprinted:
            f.write("Rows the run did not print (blank below): %s.\n\n" % "; ".join(unprinted))
        f.write(HEADER + "\n|---|---|---|---|---|---|---|---|---|\n")
        for c in CORNERS:
            for s in lines.get(c, []):
                f.write(s + "\n")
    print("# wrote %s" % os.path.relpath(args.doc, ROOT))
    for m in failed:
        print("wireload: " + m, file=sys.stderr)
    # a missed row (signoff sim's exit 1) is a figure of the study, written in the table; a sim
    # that could not run (any other exit) fails the study
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
