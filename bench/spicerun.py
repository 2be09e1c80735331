"""Run one ngspice deck for an Inskew bench and check that it ran (design review DR7).

Every bench deck is written as plain ngspice text that begins with the corner's header and
the leaf netlist (``.include`` of $SIGNOFF_HEADER and $SIGNOFF_NETLIST).  Under ``signoff``
both come from the environment.  Outside it (a designer's run of one block) ``corner_env``
writes an equivalent header from the corner's name, so a block can be simulated alone.

A run is refused (``SimError``, the bench exits non-zero) when ngspice failed: a non-zero
exit, an error line in its log, or a transient that stopped short of its stop time (ngspice
can abort with exit code 0).  A measurement that did not find its event is returned as None,
never as a number: the caller leaves that figure unprinted.
"""
import os
import re
import resource
import subprocess
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ["bias", "pfd", "lockwin", "cp", "nonovl", "dtlf", "gm", "vco", "div", "quad"]

# The corners of the limits file, for runs outside signoff only (signoff sets these itself).
CORNERS = {
    "tt": dict(process="tt", vdd=0.7, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(process="ss", vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff": dict(process="ff", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}


class SimError(RuntimeError):
    """ngspice failed or stopped short: the bench must exit non-zero."""


def point_name(corner, point=None):
    """A run folder's name for the corner, or for a point off it (e.g. ss_v0.665_t-40)."""
    tags = dict(vdd="v", temp="t", rscale="r", cscale="c")
    return corner + "".join("_%s%g" % (tags[k], point[k])
                            for k in ("vdd", "temp", "rscale", "cscale")
                            if point and point.get(k) is not None)


def corner_env(corner="tt", workdir=None, wire=1.0, leaves=None, point=None):
    """Set the SIGNOFF_* variables for a run outside signoff (design work on one block).

    Under signoff they are already set and are returned unchanged (a point off the corner is
    then set by sr.at).  leaves: the leaves whose files go into the netlist (default: every
    leaf file that exists).  point: any of vdd, temp, rscale, cscale that replace the
    corner's, at the corner's process (a point of the rating off the three corners); the
    header is written for that point, and the default run folder is named after it."""
    if os.environ.get("SIGNOFF_HEADER"):
        return dict(os.environ)
    c = dict(CORNERS[corner])
    point = {k: v for k, v in (point or {}).items() if v is not None}
    bad = set(point) - {"vdd", "temp", "rscale", "cscale"}
    if bad:
        raise ValueError("corner_env: unknown %s" % ", ".join(sorted(bad)))
    c.update((k, float(v)) for k, v in point.items())
    if workdir is None:
        workdir = os.path.join(ROOT, "build", "dev", point_name(corner, point))
    workdir = os.path.abspath(workdir or os.path.join(ROOT, "build", "dev", corner))
    os.makedirs(workdir, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    hdr = os.path.join(workdir, "header.spice")
    with open(hdr, "w") as f:
        f.write("* %s%s (written by bench/spicerun.py for a run outside signoff)\n" % (
            corner, ", off the corner at %s" % point if point else ""))
        f.write(".include %s/asap7/models/ngspice/7nm_%s.pm\n" % (pdk, c["process"].upper()))
        f.write(".option seed=1\n.temp %g\n.param vdd=%g\n" % (c["temp"], c["vdd"]))
        f.write(".param rscale=%g\n.param cscale=%g\n.param wire=%g\n" % (c["rscale"], c["cscale"], wire))
    net = os.path.join(workdir, "cells.spice")
    with open(net, "w") as f:
        for leaf in (leaves or LEAVES):
            p = os.path.join(ROOT, "spice", leaf + ".spice")
            if os.path.exists(p):
                f.write(open(p).read() + "\n")
    init = os.path.join(workdir, "spiceinit")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        f.write("osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk)
    env = dict(os.environ)
    env.update(SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=c["process"], SIGNOFF_VDD=str(c["vdd"]),
               SIGNOFF_TEMP=str(c["temp"]), SIGNOFF_RSCALE=str(c["rscale"]),
               SIGNOFF_CSCALE=str(c["cscale"]), SIGNOFF_WIRE=str(wire), SIGNOFF_DIR=workdir,
               SIGNOFF_HEADER=hdr, SIGNOFF_NETLIST=net, SPICE_USERINIT_DIR=init)
    os.environ.update(env)
    return env


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def param(name):
    return float(os.environ["SIGNOFF_" + name.upper()])


class at:
    """Runs at another point of the rating, inside `with sr.at(vdd=0.735, temp=-40):` (any of
    vdd, temp, rscale, cscale, wire): every deck run meanwhile overrides the corner header's
    .param and .temp after including it (later definitions win in ngspice), and vdd() and
    param() answer for that point. The process stays the corner's."""

    _stack = []

    def __init__(self, **kw):
        bad = set(kw) - {"vdd", "temp", "rscale", "cscale", "wire"}
        if bad:
            raise ValueError("sr.at: unknown %s" % ", ".join(sorted(bad)))
        self.kw = kw

    def __enter__(self):
        self.saved = {k: os.environ.get("SIGNOFF_" + k.upper()) for k in self.kw}
        for k, v in self.kw.items():
            os.environ["SIGNOFF_" + k.upper()] = repr(float(v))
        at._stack.append(self.kw)
        return self

    def __exit__(self, *exc):
        at._stack.pop()
        for k, v in self.saved.items():
            if v is None:
                os.environ.pop("SIGNOFF_" + k.upper(), None)
            else:
                os.environ["SIGNOFF_" + k.upper()] = v
        return False

    @staticmethod
    def lines():
        """The override lines of the points entered, an inner one's values over an outer one's
        (empty at the corner itself): a bench run off the corner (inskew_bench.py --temp under
        signoff) keeps its temperature inside a part's own `with sr.at(vdd=...)`."""
        kw = {}
        for k in at._stack:
            kw.update(k)
        return "\n".join(".temp %g" % v if k == "temp" else ".param %s=%g" % (k, v)
                         for k, v in sorted(kw.items()))


# Fatal lines only: an operating point that converges after gmin or source stepping prints
# warnings ("singular matrix", "too many iterations") that do not void the run.
# [ \t]*, not \s*: \s* ran over a blank line before "Error:", so the message lost its text
# and a convergence stop was not recognised for the retry ladder
_ERR = re.compile(r"^[ \t]*(error|fatal)\b|simulation\(s\) aborted|doAnalyses: |"
                  r"timestep too small", re.I | re.M)
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", re.M)


# SPICE number with an optional scale suffix, as written on a .tran line
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
_SCALE = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3, meg=1e6, g=1e9, t=1e12)


def spice_number(text):
    """Float of a SPICE number such as '5p', '2.5e-12' or '1meg'; None for an expression."""
    m = _NUM.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


# A run refused because its operating point was not found (ngspice's own words): the benches
# that give first guesses (.nodeset) run such a deck again with fewer or none.
OP_FAIL = re.compile(r"op failed|initial timepoint|operating point could not", re.I)


# The fixed order in which a run that stopped on convergence is tried again (design reviews
# L5 and R3-6). Two kinds of stop need two kinds of rung, and the ladder tells them apart by
# ngspice's log:
# - a transient that stopped after its start ("timestep too small" at some time point): the
#   step rungs RETRY, smaller time steps first, then the gear integration, then gear with
#   looser tolerances;
# - an operating point that was not found ("Transient op failed", "The operating point could
#   not be simulated successfully", or any stop of an .op or .dc deck): a smaller step cannot
#   cure it (Inskew known-here notes, ngspice 45 and the kit), so the operating-point rungs
#   OP_RETRY vary how it is found: without the deck's own first guesses, a shunt conductance
#   on every node (with and without them), then source stepping, then a start from the
#   circuit settled after its supply was ramped.
# A run starts at rung 0 of both. A stop at the operating point moves it one operating-point
# rung on (at the same step rung); a stop later in the transient moves it one step rung on
# (keeping the operating-point rung it has reached, whose option stays in force). A run ends
# when both ladders are spent: at most 1 + 5 + 5 = 11 runs. A deck started from initial
# conditions (uic) has no operating point and takes the step rungs only; an .op or .dc deck
# takes the operating-point rungs only.
# Each step rung: (label, factor on the .tran step and largest step, extra option line).
RETRY = (
    ("as written", 1.0, ""),
    ("step x 0.8", 0.8, ""),
    ("step x 0.6", 0.6, ""),
    ("step x 0.4", 0.4, ""),
    ("step x 0.4, gear", 0.4, ".option method=gear"),
    ("step x 0.4, gear, reltol 1e-3, itl4 100", 0.4,
     ".option method=gear reltol=1e-3 chgtol=1e-16 itl4=100"),
)
# Each operating-point rung: (label, extra option line, start). The start: "deck" keeps the
# deck's own first guesses (.nodeset lines), "none" removes them (a rung that would then
# repeat the one before it, in a deck without any, is skipped), "ramp" starts the run from a
# supply-ramped start (below). What each does to what a run measures:
# - no first guesses: a .nodeset only sets where Newton starts, and the benches' guesses come
#   from other decks or the corner's nominal point; where they led nowhere, ngspice starts
#   from its own (zero) start. The operating point, once found, is the deck's own.
# - rshunt 1e12 puts 1 pS from every node to ground, the devices' own gmin (1e-12 S) again
#   at the nodes, where the matrix at the operating point is (numerically) singular. It is a
#   change of the circuit: at most 0.74 pA a node, against the microamps and femtocoulombs
#   the benches measure; at tt it moved every figure of gm's window, dc and range runs by
#   under 0.15 % and the pump's current per code by under 0.001 % (docs/failures.md, the
#   retry ladder). The later rungs keep it.
# - source stepping: ngspice skips direct Newton and gmin stepping and raises every source
#   from zero in steps (the same operating point, found another way).
# - the supply ramped: the run starts from ngspice's transient operating point (optran) with
#   the supplies ramped from zero over OP_RAMP's ramp time and every source held at its value
#   at t = 0, run to the first of OP_RAMP's stop times at which it has settled (below); its
#   end state stands for the operating point. So
#   the run's time axis and its sources are as written and the measured window is the one
#   the bench asked for, from a start that is the circuit settled at its t = 0 inputs rather
#   than a Newton solution. That it has settled is checked first, for each stop time in turn,
#   in two runs of the circuit alone (e.g. NAME_ramp400_settle, NAME_ramp600) whose ends are
#   OP_RAMP's check time apart: at the rate
#   each node (devices' internal nodes aside) still moved between them, none may move more
#   than OP_RAMP's settle_mv over the run's own length (its stop time; over the check time
#   itself for an .op or .dc deck), else the next stop time is tried; after the last the run
#   is not started from the ramp: the ladder ends and the run fails. settle_mv is 1 mV: a node that a bias, a loop or a driver holds
#   has settled far below that by the ramp's end (a 65 ns time constant leaves it moving
#   about 0.003 mV a nanosecond there), so what moves that much is a node that only leakage
#   between off devices sets (a NAND's stack node with both inputs low in gm's hold: 7.6 to
#   17 mV/us at ss, 0.735 V, -40 C, a time constant of milliseconds), and 1 mV on it carries
#   about 1 aC a fF, a few hundredths of a picosecond of static phase error at the loop's
#   pump current. The comment line of a run that used this rung gives the largest move.
#   gm's range deck at ss, 0.665 V, -40 C, started this way, gave every figure within 3e-6 of
#   the same deck's Newton operating point (rung 'rshunt 1e12, no first guesses';
#   gmint_min_rel 0.96424356 against 0.96424312, gmneg_min_rel 0.99874173 against 0.99873909).
OP_RETRY = (
    ("no first guesses", "", "none"),
    ("rshunt 1e12", ".option rshunt=1e12", "deck"),
    ("rshunt 1e12, no first guesses", ".option rshunt=1e12", "none"),
    ("rshunt 1e12, source stepping", ".option rshunt=1e12 noopiter gminsteps=0 srcsteps=1",
     "none"),
    ("rshunt 1e12, started from the supply ramp", ".option rshunt=1e12", "ramp"),
)
# The supply ramp: optran's step, stop time and ramp time, and the settling check. The bias
# starts slowly on a cold die: in gm's range deck at ss, 0.665 V, -40 C vref was 80 mV short of
# its operating point 20 ns after the ramp, 79 mV after 100 ns and 1.1 mV after 400 ns; at
# 0.735 V, -40 C the deck's nodes still moved 3.8 mV between 300 and 400 ns (a time constant
# of about 65 ns, so about 0.03 mV left after 600 ns). A 400 ps step ran into NaN there.
# Where the circuit has not settled by 600 ns, the ramp is run again to 2.4 us: at ss, 0.665 V,
# -40 C the pump's filtered copy gate (cp's pgc, 250 kohm and 400 fF behind a bias that is
# itself slow there) still moved 51 mV over the last 200 ns of the 600 ns ramp, and the
# holdover deck stopped at every other rung (blocks, a design run at commit 5e46fc1).
OP_RAMP = dict(step=200e-12, stops=(600e-9, 2400e-9), ramp=2e-9, check=200e-9, settle_mv=1.0)
_NODESET = re.compile(r"^[ \t]*\.nodeset\b.*$", re.M | re.I)
# Failures that another rung may cure; anything else fails at once.
_CONVERGENCE = re.compile(r"timestep too small|doAnalyses|simulation\(s\) aborted|"
                          r"iteration limit|gmin stepping failed|source stepping failed|"
                          r"transient stopped at|stopped before the end of its control block|"
                          r"op failed|operating point could not", re.I)
# A stop at the operating point, in ngspice's words in its log; "initial timepoint" is a stop
# at the transient's first point from the solved state, which no smaller step cured and
# source stepping did (the noise bench's ISF deck at ff, make check at commit 92dcca9:
# "trouble with node xv.nbias" at every step rung)
_OP_STOP = re.compile(r"transient op failed|operating point could not be simulated|"
                      r"initial timepoint", re.I)
# The step rung that last worked for a family of runs (e.g. the loop bench's decks): later
# runs of that family start there, so a long run is not first tried at a step that already
# failed. The operating-point rungs are not carried over: each run starts without them, so
# only the runs that need a shunt carry one.
_first_rung = {}
retries = []      # (run name, rung label) of every run that needed a retry, for the report


def scaled_tran(body, factor):
    """body with the step and the largest step of its .tran line multiplied by factor."""
    if factor == 1.0:
        return body

    def fix(m):
        words = m.group(2).split()
        nums = [w for w in words if w.lower() != "uic"]
        uic = [w for w in words if w.lower() == "uic"]
        out = list(nums)
        for i in (0, 3):                     # tstep and tmax (tstop, tstart unchanged)
            if i < len(out):
                v = spice_number(out[i])
                if v is None:
                    raise SimError("cannot scale the .tran line '%s'" % m.group(0).strip())
                out[i] = "%.6g" % (v * factor)
        return m.group(1) + " ".join(out + uic)

    new, n = re.subn(r"^(\.tran\s+)(.*)$", fix, body, flags=re.M | re.I)
    return new


def run(name, body, stop=None, vectors=(), step=None, timeout=1800, extra_head="", extra_ctl="",
        family=None, ladder=True):
    """Simulate ``body`` (devices, sources and analyses, no .control) as run ``name``.

    stop:    the transient stop time; the run must reach it.
    vectors: node expressions written with wrdata to NAME.dat (first column time).
    Returns (meas, data): meas maps each .meas name to a float or None (not found);
    data is a dict of numpy arrays (key 'time' and each vector) or {}.
    extra_ctl: control lines run after the analysis (their `name = value` output lands in
    meas too, e.g. `print all` after an operating point).

    A run that stops on convergence (timestep too small, an aborted analysis, a transient
    short of its stop time) is run again down the fixed ladder RETRY (design review L5); each
    retry is printed as a comment line and recorded in ``retries``. family: runs that share a
    ladder position (default: the run's name). ladder=False: no retry, the first stop raises
    (a study at one fixed step, bench/step_study.py, where another step would be another
    point of the study).
    """
    def compose(factor, opt, guesses=True, ctl=""):
        # the rung's option line follows the body's own, so it wins
        b = body if guesses else _NODESET.sub("", body)
        return _wrap(name, scaled_tran(b, factor) + ("\n" + opt if opt else ""), stop,
                     vectors, extra_head, extra_ctl, ctl)

    def circuit():
        return _wrap(name, body, None, (), extra_head, "")
    if not ladder:
        return _exec(name, compose(1.0, ""), stop, vectors, timeout)
    return _ladder(name, compose, _kind(body), stop, vectors, timeout, family, circuit)


def _kind(text):
    """'tran' (a transient from its operating point), 'uic' (a transient from initial
    conditions) or 'op' (an .op or .dc deck) by the deck's analysis lines."""
    tr = re.search(r"^\s*\.tran\b(.*)$", text, re.M | re.I)
    if tr:
        return "uic" if re.search(r"\buic\b", tr.group(1), re.I) else "tran"
    return "op"


def _ladder(name, compose, kind, stop, vectors, timeout, family, circuit):
    """Run the deck compose(factor, option_line, guesses) gives (guesses: keep the deck's own
    .nodeset lines), down the retry ladders RETRY and OP_RETRY (see above). kind: _kind of the
    deck. circuit(): the deck's text, whose circuit alone the supply-ramp rung's settling check
    runs (_ramp_settled)."""
    fam = family or name
    err = None
    stops = []                           # tries at which this run stopped
    s = _first_rung.get(fam, 0) if kind != "op" else 0
    o = 0                                # operating-point rung: 0 none, k OP_RETRY[k - 1]
    tries = 0
    has_guess = bool(_NODESET.search(compose(1.0, "")))
    while True:
        label, factor, opt = RETRY[s]
        lab = [label] if s or not o else []
        guesses, ctl = True, ""
        if o:
            olabel, oopt, start = OP_RETRY[o - 1]
            before = OP_RETRY[o - 2][1] if o > 1 else ""
            if start == "none" and not has_guess and oopt == before:
                o += 1                   # the rung before it again: skipped
                continue
            lab.append(olabel)
            opt = "\n".join(x for x in (opt, oopt) if x)
            guesses = start == "deck"
            if start == "ramp":
                span = None if kind == "op" else (stop or _tran_stop(compose(1.0, "")))
                r = OP_RAMP
                for ramp_stop in r["stops"]:          # the shortest ramp that has settled
                    move = _ramp_settled(name, circuit(), timeout, span, ramp_stop)
                    if move is not None:
                        break
                if move is None:
                    raise err
                ctl = "optran 0 0 0 %g %g %g" % (r["step"], ramp_stop, r["ramp"])
                lab[-1] += " (largest move over the run's length at the ramp's last rate: " \
                           "%.3g mV)" % move
        label = ", ".join(lab)
        try:
            res = _exec(name, compose(factor, opt, guesses, ctl), stop, vectors, timeout)
        except SimError as e:
            if not _CONVERGENCE.search(str(e)):
                raise
            err = e
            stops.append(tries)
            # the stopped try's log is kept beside the run's, with ngspice's own words in it
            log = os.path.join(_run_folder(name), name + ".log")
            text = ""
            if os.path.exists(log):
                text = open(log).read()
                os.replace(log, os.path.join(_run_folder(name), "%s.stop%d.log" % (name, tries)))
            tries += 1
            at_op = kind == "op" or (kind == "tran" and _OP_STOP.search(text))
            if at_op and o < len(OP_RETRY):
                o += 1
            elif not at_op and kind != "op" and s + 1 < len(RETRY):
                s += 1
            else:
                raise err
            continue
        if tries or s:
            # stdout names the rung and the kept logs only: ngspice's stop message stays in
            # those logs, so the bench's output carries no simulator error line for a run that
            # then finished
            if stops:
                print("# %s: ran at rung '%s' of the retry ladder after a convergence stop at"
                      " tr%s %s (logs %s.stop*.log in its run folder)" % (
                          name, label, "ies" if len(stops) > 1 else "y",
                          ", ".join(str(j) for j in stops), name))
            else:
                print("# %s: ran at rung '%s' of the retry ladder, where its family %s last ran"
                      % (name, label, fam))
            retries.append((name, label))
        if kind != "op":
            _first_rung[fam] = s
        return res


_ramps = {}       # (circuit text, stop) -> {node: V} of a supply-ramp run, or None


def _ramp_state(name, text, stop, timeout):
    """Node voltages (devices' internal nodes aside) at the end of the supply ramp of OP_RAMP
    run to `stop`, for the circuit of deck text (its analyses, measures, first guesses and
    control block removed), in a run of its own; None when that run failed."""
    ctl = re.search(r"^\s*\.control\b", text, re.M | re.I)
    if ctl:
        text = text[:ctl.start()]
    text = re.sub(r"^\s*\.(tran|op|dc|ac|noise|meas\w*|end)\b.*$", "", text, flags=re.M | re.I)
    text = _NODESET.sub("", text)          # the ramp starts from zero
    r = OP_RAMP
    deck = "\n".join([text, ".option rshunt=1e12", ".control",
                      "optran 0 0 0 %g %g %g" % (r["step"], stop, r["ramp"]),
                      "op", "print all", "echo inskew_run_done", "quit", ".endc", ".end"]) + "\n"
    key = (deck, stop)
    if key not in _ramps:
        run = "%s_ramp%d%s" % (name, round(stop * 1e9), "" if stop in r["stops"] else "_settle")
        try:
            meas, _ = _exec(run, deck, None, (), timeout)
            _ramps[key] = {k: v for k, v in meas.items() if v is not None and "#" not in k}
        except SimError as e:
            print("# %s: the supply-ramp run %s did not finish (%s)" % (name, run, _plain(e)))
            _ramps[key] = None
    return _ramps[key]


def _tran_stop(text):
    """The stop time of the first .tran line of deck text (None if there is none)."""
    m = re.search(r"^\s*\.tran\s+(\S+)\s+(\S+)", text, re.M | re.I)
    return spice_number(m.group(2)) if m else None


def _ramp_settled(name, text, timeout, span, ramp_stop):
    """How far (mV) the node that moves fastest at the end of the supply ramp (OP_RAMP) run to
    ramp_stop would move over span (s; the check time itself when None), at the rate it moved
    between the ends of the check run and the full ramp; None (with a comment line) when a
    ramp run failed or that exceeds settle_mv."""
    r = OP_RAMP
    full = _ramp_state(name, text, ramp_stop, timeout)
    early = _ramp_state(name, text, ramp_stop - r["check"], timeout) if full else None
    if not full or not early:
        return None
    move, node = max((abs(full[k] - early[k]) * 1e3, k) for k in full if k in early)
    scaled = move * (span / r["check"] if span else 1.0)
    if scaled > r["settle_mv"]:
        print("# %s: not started from the %g ns supply ramp: node %s still moved %.3g mV over"
              " the ramp's last %g ns (%.3g mV over the run's length)" % (
                  name, ramp_stop * 1e9, node, move, r["check"] * 1e9, scaled))
        return None
    return scaled


# Sub-runs (design review R3-6): a bench is made of sub-runs, each carrying its own figures.
# A sub-run whose simulation still fails after the whole retry ladder costs only those
# figures: subrun() catches its SimError, prints a plain comment naming the sub-run and the
# figures it leaves unprinted (their rows then fail), records it in `failed`, and the bench
# goes on with the rest. The bench still exits 1 once it has printed the rest (design review
# DR7: a simulation that failed makes the script exit non-zero, whatever else it printed).
failed = []       # (sub-run, figures it leaves unprinted) of every sub-run that failed


def alone(measure, name, notes=(), leaves=None):
    """A block's bench run alone from the command line: `python3 bench/blk_X.py [CORNER
    [RUN_FOLDER]]` (default tt and /tmp/run_NAME/CORNER). Sets the corner (corner_env, with
    the leaves given), runs measure(), prints the notes and each number it returns as `name =
    value`, then the CPU of the run (this process and ngspice); a failed simulation exits 1."""
    import sys
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    corner = args[0] if args else "tt"
    corner_env(corner, args[1] if len(args) > 1 else "/tmp/run_%s/%s" % (name, corner),
               leaves=leaves)
    c0 = os.times()
    try:
        figs = measure()
    except SimError as err:
        print("SIMULATION FAILED: %s" % err, file=sys.stderr)
        sys.exit(1)
    for s in notes:
        print("# " + s)
    for k, val in figs.items():
        if isinstance(val, (int, float)):
            print("%s = %.6g" % (k, val))
    c1 = os.times()
    ch = c1.children_user + c1.children_system - c0.children_user - c0.children_system
    print("# cpu = %.1f s (ngspice children %.1f s)" % (
        ch + c1.user + c1.system - c0.user - c0.system, ch))


def subrun(what, figures, fn, *args, default=None, **kw):
    """fn(*args, **kw); default when a simulation in it failed (SimError): then a comment
    names the sub-run `what` and the `figures` (words naming them) left unprinted, ngspice's
    message goes to stderr, and the failure is recorded in `failed`."""
    import sys
    try:
        return fn(*args, **kw)
    except SimError as e:
        print("# sub-run '%s' failed (%s): %s not printed; the bench prints the rest and exits 1"
              % (what, _plain(e), figures), flush=True)
        print("SIMULATION FAILED in sub-run '%s': %s" % (what, e), file=sys.stderr, flush=True)
        failed.append((what, figures))
        return default


def _plain(e):
    """A SimError's message without ngspice's own words (the sign-off reads a simulator error
    line in a bench's output as a failed simulation): the run and its log folder."""
    m = re.match(r"^(\S+?):", str(e))
    return "run %s stopped, log in its run folder" % (m.group(1) if m else "?")


# Plain decks (design review L7): bench/decks/NAME.sp runs as it is with `ngspice -b` at tt
# from the project's root. Its first lines include corner.inc (the tt corner: models, .temp,
# .param vdd rscale cscale wire) and leaves.inc (every leaf of spice/), both beside it; each
# of its parameters stands alone on a line `.param NAME=VALUE`; its last .control block
# ends with `quit`. run_deck puts this run's corner header and netlist in place of the two
# includes, sets the parameters it is given, and adds the run checks of _wrap (stop time
# reached, control block finished) before the deck's quit.
DECKS = os.path.join(ROOT, "bench", "decks")
_INC_CORNER = re.compile(r"^\.include\s+corner\.inc\s*$", re.M | re.I)
_INC_LEAVES = re.compile(r"^\.include\s+leaves\.inc\s*$", re.M | re.I)


def deck_text(deck, params=None, netlist=None):
    """The text of bench/decks/DECK.sp for this run: the corner's header (and the point of
    sr.at, and the solver) in place of corner.inc, the netlist (default $SIGNOFF_NETLIST) in
    place of leaves.inc, and each of params (name -> number or text) on its .param line. A
    deck that lacks either include or one of the parameters is refused (SimError)."""
    path = os.path.join(DECKS, deck + ".sp")
    text = open(path).read()
    for pat, what in ((_INC_CORNER, "corner.inc"), (_INC_LEAVES, "leaves.inc")):
        if len(pat.findall(text)) != 1:
            raise SimError("deck %s: needs one line '.include %s'" % (path, what))
    head = "\n".join(x for x in (".include %s" % os.environ["SIGNOFF_HEADER"], at.lines(),
                                  solver_option(text)) if x)
    text = _INC_CORNER.sub(lambda m: head, text)
    text = _INC_LEAVES.sub(lambda m: ".include %s" % (netlist or os.environ["SIGNOFF_NETLIST"]),
                           text)
    for k, v in (params or {}).items():
        pat = re.compile(r"^\.param\s+%s\s*=.*$" % re.escape(k), re.M | re.I)
        if len(pat.findall(text)) != 1:
            raise SimError("deck %s: needs one line '.param %s=...'" % (path, k))
        val = v if isinstance(v, str) else "%.10g" % v
        text = pat.sub(lambda m: ".param %s=%s" % (k, val), text)
    return text


def run_deck(name, deck, params=None, stop=None, vectors=(), timeout=1800, netlist=None,
             family=None):
    """Run plain deck bench/decks/DECK.sp as run ``name`` (see deck_text), with the checks
    and the retry ladder of ``run``: the ladder scales the deck's .tran line and puts its
    option line before the deck's first .control. Returns (meas, data) as ``run`` does."""
    text = deck_text(deck, params, netlist)
    ctl = [m.start() for m in re.finditer(r"^\.control\b", text, re.M | re.I)]
    if not ctl:
        raise SimError("deck %s has no .control block" % deck)
    quits = [m for m in re.finditer(r"^\s*quit\s*$", text, re.M | re.I) if m.start() > ctl[-1]]
    if not quits:
        raise SimError("deck %s: its last .control block does not end with quit" % deck)
    q = quits[-1].start()
    checks = "\n".join(_checks(stop, vectors, os.path.join(_run_folder(name), name + ".dat")))

    def compose(factor, opt, guesses=True, pre=""):
        t = text[:q] + checks + "\n" + text[q:]
        if pre:                          # before the first control block's own commands
            e = text.index("\n", ctl[0]) + 1
            t = t[:e] + pre + "\n" + t[e:]
        if not guesses:
            head = _NODESET.sub("", t[:ctl[0]])
            t, shift = head + t[ctl[0]:], ctl[0] - len(head)
        else:
            shift = 0
        if opt:
            t = t[:ctl[0] - shift] + opt + "\n" + t[ctl[0] - shift:]
        return scaled_tran(t, factor)
    return _ladder(name, compose, _kind(text[:ctl[0]]), stop, vectors, timeout, family,
                   lambda: text)

def _log_cpu(name, r0):
    """Append this run's ngspice CPU seconds to $SIGNOFF_DIR/cpu_runs.tsv (runs of one process
    go in turn, so the change of its children's usage is this run's)."""
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "cpu_runs.tsv"), "a") as f:
        f.write("%s\t%.2f\n" % (name, cpu))


def _run_folder(name):
    return os.path.join(os.environ["SIGNOFF_DIR"], name)


def solver_option(body):
    """The matrix solver: KLU for every deck but a .noise one (ngspice's KLU breaks .noise,
    Inskew known-here notes, ngspice 45 and the kit). The top deck spends 91 % of its time
    in the devices' load and the rest mostly factoring; KLU cut a 10 ns run of the loop deck
    at tt from 73 to 62 s of CPU with the same 2039 time points and node voltages within
    3 uV of Sparse 1.3's (a design run of loop.sp at commit a1f2db0). A deck that sets its
    own solver keeps it."""
    low = body.lower()
    if re.search(r"^\s*\.noise\b", low, re.M) or re.search(r"\b(klu|sparse)\b", low):
        return ""
    return ".option klu"


def _checks(stop, vectors, dat):
    """Control lines that let _exec check a run: the time reached, the waveforms written,
    the control block finished."""
    lines = []
    if stop is not None:
        lines.append("let inskew_tend = time[length(time)-1]")
        lines.append("echo inskew_tend_value $&inskew_tend")
    if vectors:
        lines.append("set wr_singlescale")
        lines.append("set wr_vecnames")
        lines.append("wrdata %s %s" % (dat, " ".join(vectors)))
    lines.append("echo inskew_run_done")
    return lines


def _wrap(name, body, stop, vectors, extra_head, extra_ctl, pre_ctl=""):
    """A whole deck around body: the corner's header and netlist, the point of sr.at, the
    solver, then body, then a control block that runs it (pre_ctl before the run) and the
    checks."""
    lines = ["* Inskew bench run %s" % name,
             ".include %s" % os.environ["SIGNOFF_HEADER"],
             ".include %s" % os.environ["SIGNOFF_NETLIST"],
             at.lines(), solver_option(body), extra_head, body, ".control", "set wr_singlescale",
             "set wr_vecnames", "option numdgt=10", pre_ctl, "run", extra_ctl]
    # quit: in batch mode a deck with .meas lines is otherwise simulated a second time
    # after its control block
    lines += _checks(stop, vectors, "@DAT@") + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _exec(name, text, stop, vectors, timeout):
    """Write deck text (its waveform file named @DAT@ or already this run's) as
    NAME/NAME.sp, run it, and check the run (DR7)."""
    folder = _run_folder(name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    dat = os.path.join(folder, name + ".dat")
    if os.path.exists(dat):
        os.remove(dat)
    open(deck, "w").write(text.replace("@DAT@", dat))
    env = dict(os.environ)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, timeout=timeout,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired:
        raise SimError("%s: ngspice timed out after %d s" % (name, timeout))
    finally:
        _log_cpu(name, r0)
    log = p.stdout
    open(os.path.join(folder, name + ".log"), "w").write(log)
    if p.returncode != 0:
        conv = _CONVERGENCE.search(log)
        raise SimError("%s: ngspice exit code %d%s (log %s)" % (
            name, p.returncode, " [%s]" % conv.group(0) if conv else "", folder))
    m = _ERR.search(log)
    if m:
        line = log[log.rfind("\n", 0, m.start()) + 1:].split("\n", 1)[0].strip()
        # the matched words too: the line around a match can be empty, and the retry ladder
        # tells a convergence stop by these words
        raise SimError("%s: ngspice reported '%s' [%s] (log %s)"
                       % (name, line, m.group(0).strip(), folder))
    if "inskew_run_done" not in log:
        raise SimError("%s: ngspice stopped before the end of its control block" % name)
    if stop is not None:
        t = re.search(r"inskew_tend_value\s+([-+\d.eE]+)", log)
        # echo prints six significant digits: allow for its rounding
        if not t or float(t.group(1)) < stop * (1 - 1e-5):
            raise SimError("%s: transient stopped at %s of %g s" % (name, t.group(1) if t else "?", stop))
    meas = {}
    failed = set(x.lower() for x in re.findall(r"^\s*meas\w*\s.*?\b(\w+)\b.*failed", log, re.M | re.I))
    failed |= set(x.lower() for x in re.findall(r"Error: measure\s+(\w+)", log, re.I))
    for k, v in _MEAS.findall(log):
        k = k.lower()
        if k.startswith("inskew_"):
            continue
        meas.setdefault(k, float(v))
    for k in failed:
        meas[k] = None
    data = {}
    if vectors:
        if not os.path.exists(dat):
            raise SimError("%s: no waveform file written" % name)
        arr = np.loadtxt(dat, skiprows=1, ndmin=2)
        head = open(dat).readline().split()
        for i, h in enumerate(head):
            data[h] = arr[:, i]
        data["time"] = arr[:, 0]
    return meas, data


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation), rising or falling."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def full_swing_cycles(t, v, lo_frac=0.2, hi_frac=0.8):
    """Times of rising edges (at vdd/2) of v that swing from below lo_frac*vdd to above
    hi_frac*vdd: a node that only wiggles gives none, so no frequency is printed for it (DR7)."""
    vd = vdd()
    state, armed, edges = None, False, []
    mid = crossings(t, v, 0.5 * vd, True)
    lo = v < lo_frac * vd
    hi = v > hi_frac * vd
    # walk the samples: an edge counts when a low sample came before it and a high one after
    last_low = -1.0
    lows = t[lo]
    highs = t[hi]
    for x in mid:
        before = lows[lows < x]
        after = highs[highs > x]
        if before.size and after.size and before[-1] > last_low:
            edges.append(x)
            last_low = before[-1]
    return np.array(edges)
