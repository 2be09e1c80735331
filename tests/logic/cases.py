"""The logic bench's cases (make logic): ctrl (rtl/) in Icarus with the loop model in the loop
(tests/logic/harness.py). Each case is named after the finding it guards (Inskew design review:
DR1 to DR16, L1 to L10) or the specification's row, and asserts what it guards with a plain
message. The model's parameters are the tt fit, tests/cases/fit_tt.json (DR13: the ss fit,
tests/cases/fit_ss.json), both written by `make model CORNER=tt|ss`. A fit that is missing
fails the case that needs it. Every band, vint and frequency fact a case uses comes from the
fit through model.fit.Params, never from a number written here.

Times: the reference period is 4 ns and the model ticks once a period; a case's run length is
given in microseconds and counted in ticks.
"""
import math
import os
import re
import statistics

import os as _os
import sys as _sys

import cocotb
from cocotb.triggers import RisingEdge, Timer

_sys.path.insert(0, _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
from model import fit as F          # noqa: E402
from model import figures as G      # noqa: E402
from model import loop as L         # noqa: E402
from harness import LoopHarness, T_PS   # noqa: E402

ROOT = os.environ.get("INSKEW_ROOT") or _os.path.dirname(_os.path.dirname(_os.path.dirname(
    _os.path.abspath(__file__))))
FREF = L.FREF

# register addresses (docs/interfaces.md, section "Logic: ctrl", Registers)
A_CTRL, A_N, A_BAND_OVR, A_CODE_OVR, A_STATUS, A_BAND_CODE, A_TRIM_D, A_EVENTS = range(8)
S_BIAS, S_SEARCH, S_TRIM, S_CLOSE, S_LOCKED, S_OPEN = range(6)
EV_BUS, EV_TRIM, EV_CNT_TMO, EV_LOCK_TMO, EV_LOR, EV_LOST = (1 << k for k in range(6))

LOCK_US = 10.0          # lock from reset within 10 us (specification, row lock_time)
FREQ_PPM = 100.0        # the locked frequency within 100 ppm of N x fref
HOLD_CYCLES = 20        # hold within 20 divided cycles of the last reference edge (DR2)
VINT_HOLD_V = 5e-3      # vint drift in the model under 5 mV over a 2 us stop (DR2)
# The held frequency through a 2 us stop of the reference (DR15; the datasheet states it),
# from N x fref: see the docstring of dr2_dr15_ref_stopped_low for why it holds.
HOLD_PPM = 100.0


def ticks(us):
    return int(round(us * 1e6 / T_PS))


def fit(corner):
    path = os.path.join(ROOT, "tests", "cases", "fit_%s.json" % corner)
    assert os.path.isfile(path), ("the %s fit %s is missing: run `make model CORNER=%s`"
                                  % (corner, path, corner))
    return F.Params.from_json(path)


def trim_table():
    """The 15 thresholds TH[j] of rtl/trim_table.svh (the code is the number of TH[j] > D)."""
    text = open(os.path.join(ROOT, "rtl", "trim_table.svh")).read()
    th = {int(j): int(v) for v, j in re.findall(r"8'd(\d+),?\s*//\s*TH\[(\d+)\]", text)}
    assert sorted(th) == list(range(15)), "rtl/trim_table.svh: not 15 thresholds"
    return [th[j] for j in range(15)]


def ppm(f, n):
    return (f / (n * FREF) - 1.0) * 1e6


async def started(dut, p, **kw):
    """A harness on fit p, running, after a reset; its X count starts at zero."""
    h = LoopHarness(dut, p, **kw)
    h.start()
    await h.reset()
    h.unknown = 0
    return h


async def lock_rise(h, max_us):
    """Wait for lock to be seen low and then high (polled each tick). Returns the time of the
    rise in us from the call, or None if it did not come within max_us. Every call follows a
    reset, a write of N, a lost reference or a lost lock, each of which clears lock, so a lock
    never seen low fails at once: a flag stuck high is never taken as a rise."""
    d = h.dut
    t0 = h.now_us()
    seen_low = False
    for _ in range(ticks(max_us) + 1):
        v = d.lock.value
        if v.is_resolvable:
            if int(v) == 0:
                seen_low = True
            elif seen_low:
                return h.now_us() - t0
        await Timer(T_PS, unit="ps")
    assert seen_low, "lock never went low in %.0f us after it had to clear (stuck high?)" % max_us
    return None


def changes(h, name, since_ps, value=None):
    """Changes of a watched output after since_ps: [(time ps, value, fb_count)]."""
    return [e for e in h.edges.get(name, []) if e[0] >= since_ps and (value is None or e[1] == value)]


async def lock_at(dut, p, n, seed, **kw):
    """Reset, write N, wait for lock (at most 10 us): (harness, lock time in us)."""
    h = await started(dut, p, seed=seed, **kw)
    h.watch("lock", "lor", "hold", "div_rstb", "n")
    await h.write(A_N, n)
    t = await lock_rise(h, LOCK_US)
    assert t is not None, "N = %d: no lock within %.0f us of the write of N" % (n, LOCK_US)
    return h, t


def check_freq(h, n, what):
    f = h.mean_freq(64)
    assert f is not None, "%s: too few divided edges to measure the frequency" % what
    e = ppm(f, n)
    assert abs(e) <= FREQ_PPM, ("%s: the model's frequency %.6f GHz is %.1f ppm from %d x 250 MHz"
                                " (limit %.0f ppm)" % (what, f / 1e9, e, n, FREQ_PPM))
    return f, e


# ------------------------------------------------------------------------------------------
# specification, row lock_time: lock from reset at N = 12, 16 and 18

async def _lock_from_reset(dut, n):
    p = fit("tt")
    h = await started(dut, p, seed=10 + n)
    h.watch("lock")
    await h.write(A_N, n)
    t_w = h.now_us() * 1e6
    await h.ticks_for(ticks(12.0))
    rises = [(t - t_w) * 1e-6 for t, v, _ in changes(h, "lock", t_w, 1)]
    assert rises, "N = %d: lock never rose in the 12 us after the write of N" % n
    assert rises[0] <= LOCK_US, ("N = %d: lock rose %.2f us after the write of N (limit %.0f us)"
                                 % (n, rises[0], LOCK_US))
    falls = [(t - t_w) * 1e-6 for t, v, _ in changes(h, "lock", t_w, 0)
             if (t - t_w) * 1e-6 > rises[0]]
    assert not falls, ("N = %d: lock rose at %.2f us and fell again at %.2f us"
                       % (n, rises[0], falls[0]))
    assert int(dut.lock.value) == 1, "N = %d: lock is low at the end of the run" % n
    assert int(dut.n.value) == n, "N = %d: the divider's n is %d" % (n, int(dut.n.value))
    f, e = check_freq(h, n, "N = %d" % n)
    dut._log.info("N = %d: lock %.3f us after the write of N, band %d, code %d, vint %.3f V, "
                  "f %.6f GHz (%+.2f ppm)" % (n, rises[0], int(dut.band.value),
                                              int(dut.code.value), h.model.vint, f / 1e9, e))
    h.stop()


@cocotb.test()
async def spec_lock_from_reset_n12(dut):
    """Lock from reset at N = 12: within 10 us of the write of N, held to the end of a 12 us
    run, the model's frequency within 100 ppm of 12 x 250 MHz at the end."""
    await _lock_from_reset(dut, 12)


@cocotb.test()
async def spec_lock_from_reset_n16(dut):
    """Lock from reset at N = 16 (as at N = 12)."""
    await _lock_from_reset(dut, 16)


@cocotb.test()
async def spec_lock_from_reset_n18(dut):
    """Lock from reset at N = 18 (as at N = 12)."""
    await _lock_from_reset(dut, 18)


# ------------------------------------------------------------------------------------------
# DR1: the loss-of-reference detector must not fire at lock

@cocotb.test()
async def dr1_lor_quiet_while_locked(dut):
    """DR1: locked at N = 16 for 10 us with clk_div skewed and jittered, lor never rises and
    lock never falls. Two runs: clk_div 137 ps behind its place with 5 ps rms jitter, and
    clk_div put on clk_ref's rising edge (skew = 4 ns - the PFD's delay, from the fit) with
    20 ps rms jitter, where the synchronisers sample the other clock at its edge."""
    p = fit("tt")
    for skew, jit, seed in ((137.0, 5.0, 41), (T_PS - p.pfd_delay * 1e12, 20.0, 42)):
        h, t = await lock_at(dut, p, 16, seed, skew_ps=skew, jitter_ps=jit)
        t0 = h.now_us() * 1e6
        await h.ticks_for(ticks(10.0))
        lor_up = [e for e in h.edges["lor"] if e[1] == 1]
        assert not lor_up, ("skew %.0f ps: lor rose %.2f us after the lock" % (
            skew, (lor_up[0][0] - t0) * 1e-6))
        falls = changes(h, "lock", t0, 0)
        assert not falls, ("skew %.0f ps: lock fell %.2f us into the 10 us locked" % (
            skew, (falls[0][0] - t0) * 1e-6))
        assert int(dut.lock.value) == 1, "skew %.0f ps: lock low at the end" % skew
        check_freq(h, 16, "skew %.0f ps" % skew)
        dut._log.info("skew %.0f ps, jitter %.0f ps rms: lock %.2f us, then 10 us with lor "
                      "low and lock high" % (skew, jit, t))
        h.stop()


# ------------------------------------------------------------------------------------------
# DR2, DR15: the reference stops while locked

async def _ref_stop(dut, level):
    p = fit("tt")
    assert p.hold_drift, ("the tt fit carries no measured drift of the held filter (hold_vprop_rate_*,"
                          " hold_vint_rate_*: bench/blk_hold.py): run `make model CORNER=tt`")
    n = 16
    h, t_lock = await lock_at(dut, p, n, seed=50 if level == "low" else 51)
    await h.ticks_for(ticks(1.0))
    assert int(dut.lock.value) == 1, "lock fell in the 1 us after it rose"
    f_lock = h.mean_freq(64)
    # stop the reference at the next tick
    i0 = len(h.freqs)
    h.ref = level
    await h.ticks_for(1)
    vint0 = h.model.vint
    await h.ticks_for(ticks(2.0) - 1)
    i1 = len(h.freqs)
    vint1 = h.model.vint
    fb_last = h.last_ref_rise_fb
    t_last = h.last_ref_rise_ps
    # hold and lock, from clk_div
    hold_up = changes(h, "hold", t_last, 1)
    assert hold_up, "reference stopped %s: hold never rose in 2 us" % level
    n_hold = hold_up[0][2] - fb_last
    assert n_hold <= HOLD_CYCLES, ("reference stopped %s: hold rose %d divided cycles after the "
                                   "last reference edge (limit %d)" % (level, n_hold, HOLD_CYCLES))
    lock_dn = changes(h, "lock", t_last, 0)
    assert lock_dn, "reference stopped %s: lock was not cleared" % level
    n_lock = lock_dn[0][2] - fb_last
    assert n_lock <= HOLD_CYCLES, ("reference stopped %s: lock cleared %d divided cycles after the"
                                   " last reference edge (limit %d)" % (level, n_lock, HOLD_CYCLES))
    assert int(dut.lock.value) == 0 and int(dut.hold.value) == 1, (
        "reference stopped %s: at the end of the stop lock = %s, hold = %s" % (
            level, dut.lock.value, dut.hold.value))
    assert not changes(h, "lock", t_last, 1), "reference stopped %s: lock rose again" % level
    # the held frequency, the model's, each tick through the stop
    held = h.freqs[i0:i1]
    worst = max(abs(ppm(f, n)) for f in held)
    assert worst <= HOLD_PPM, ("reference stopped %s: the held frequency moved %.0f ppm from "
                               "%d x 250 MHz (bound %.0f ppm)" % (level, worst, n, HOLD_PPM))
    assert abs(vint1 - vint0) < VINT_HOLD_V, ("reference stopped %s: vint drifted %.2f mV in "
                                              "2 us (limit %.0f mV)" % (
                                                  level, 1e3 * (vint1 - vint0), 1e3 * VINT_HOLD_V))
    # the reference returns: the acknowledge, a fresh search, lock
    h.ref = "run"
    t_ret = h.now_us() * 1e6
    j0 = len(h.states)
    t_relock = await lock_rise(h, LOCK_US)
    assert t_relock is not None, ("reference stopped %s: no lock within %.0f us of its return"
                                  % (level, LOCK_US))
    lor_dn = changes(h, "lor", t_ret, 0)
    assert lor_dn, "reference stopped %s: lor was never cleared after the return" % level
    t_ack = lor_dn[0][0]
    rstb = [e for e in h.edges["div_rstb"] if e[0] <= t_ack]
    assert rstb and rstb[-1][1] == 0, ("reference stopped %s: lor was cleared while the divider"
                                       " ran (div_rstb = 1)" % level)
    assert len(changes(h, "lor", t_ret, 1)) == 0, "reference stopped %s: lor rose again" % level
    after = h.states[j0:]
    assert S_SEARCH in after and after.index(S_SEARCH) > after.index(S_BIAS), (
        "reference stopped %s: no fresh search (BIAS, then SEARCH) after the return" % level)
    await h.ticks_for(ticks(0.5))
    assert int(dut.lock.value) == 1, "reference stopped %s: lock fell after the relock" % level
    f, e = check_freq(h, n, "reference stopped %s, relocked" % level)
    ev = await h.read(A_EVENTS)
    assert ev & EV_LOR, "reference stopped %s: EVENTS.lor_seen not set (EVENTS 0x%02x)" % (level, ev)
    dut._log.info(
        "reference stopped %s for 2 us at N = %d (lock at %.2f us, f %.6f GHz): hold %d and lock "
        "cleared %d divided cycles after the last reference edge; held frequency within %.1f ppm"
        " of N x fref; vint moved %.3f mV; after the return: lor cleared with the divider in "
        "reset, a fresh search, lock %.2f us later (%+.2f ppm)" % (
            level, n, t_lock, f_lock / 1e9, n_hold, n_lock, worst, 1e3 * (vint1 - vint0),
            t_relock, e))
    h.stop()


@cocotb.test()
async def dr2_dr15_ref_stopped_low(dut):
    """DR2, DR15: locked at N = 16, the reference stops low for 2 us. hold rises and lock is
    cleared within 20 divided cycles of the last rising reference edge (the stricter count:
    the toggle lor_det watches changes only on rising edges); through the stop the model's
    frequency stays within 100 ppm of N x fref and vint moves less than 5 mV; when the
    reference returns, lor is cleared while the divider is held in reset (the acknowledge),
    the sequencer goes through BIAS and a fresh SEARCH, and locks within 10 us.

    The bound of the held frequency, for the datasheet: within 100 ppm of N x fref (the
    locked frequency's own limit) through a 2 us stop, in the model. Once the reference
    stops, no falling edge comes, so the SW phase (which ends about 1.5 ns after the
    reference falls, DR15) never opens again and vprop keeps its last shared value on C2;
    the latched pump and gm act only on vx, which is cut off from vprop. What moves vprop and
    vint then is measured on transistors: the filter path's run through a 2 us stop
    (bench/blk_hold.py, in the blocks bench that writes the fit: leakage, the kicks of the
    switches as hold comes, gm's windows while the reference stays high), which the model
    takes as mean drift rates from the stop (model/loop.py), at vint's own level. The fit
    must carry them: a fit without them fails the case.
    """
    await _ref_stop(dut, "low")


@cocotb.test()
async def r3_5_pump_off_on_lost_reference(dut):
    """R3-5: the pump stops on a lost reference in the circuit as in the model. Locked at
    N = 16, the reference stops low (and, after a fresh lock, high): cp_en, which drives
    cp's en pin, falls within 20 divided cycles of the last rising reference edge, with hold,
    and stays low to the end of a 2 us stop. ctrl gates seq's cp_en with lor from clk_div
    (rtl/ctrl.sv), since seq's own flop stays 1 in LOCKED while clk_ref is stopped; the model
    follows cp_en alone (model/loop.py)."""
    p = fit("tt")
    for level, seed in (("low", 60), ("high", 61)):
        h, t_lock = await lock_at(dut, p, 16, seed=seed)
        h.watch("cp_en")
        await h.ticks_for(ticks(0.5))
        assert int(dut.cp_en.value) == 1, "locked: cp_en is low before the stop"
        h.ref = level
        await h.ticks_for(ticks(2.0))
        t_last, fb_last = h.last_ref_rise_ps, h.last_ref_rise_fb
        falls = changes(h, "cp_en", t_last, 0)
        assert falls, "reference stopped %s: cp_en never fell in 2 us (the pump stays on)" % level
        n_off = falls[0][2] - fb_last
        assert n_off <= HOLD_CYCLES, ("reference stopped %s: cp_en fell %d divided cycles after "
                                      "the last reference edge (limit %d)" % (level, n_off,
                                                                              HOLD_CYCLES))
        hold_up = changes(h, "hold", t_last, 1)
        assert hold_up and hold_up[0][2] - fb_last <= HOLD_CYCLES, (
            "reference stopped %s: hold did not rise with cp_en" % level)
        assert not changes(h, "cp_en", t_last, 1) and int(dut.cp_en.value) == 0, (
            "reference stopped %s: cp_en rose again during the stop" % level)
        dut._log.info("reference stopped %s: cp_en fell %d divided cycles after the last "
                      "reference edge (hold %d) and stayed low through 2 us"
                      % (level, n_off, hold_up[0][2] - fb_last))
        h.stop()


@cocotb.test()
async def dr2_dr15_ref_stopped_high(dut):
    """DR2, DR15: as dr2_dr15_ref_stopped_low with the reference stopped high: the REF phase
    then stays open until hold shuts the Gm windows, so vint can move through gm for up to 20
    divided cycles; the same 100 ppm bound on the held frequency (the reason is in
    dr2_dr15_ref_stopped_low) and the same 5 mV bound on vint hold."""
    await _ref_stop(dut, "high")


# ------------------------------------------------------------------------------------------
# DR3: the target on a band boundary

async def _search_only(dut, p, n, drift, seed):
    """Reset, write N with the ring shifted by drift (Hz), run to the end of the band search:
    the band it chose."""
    h = LoopHarness(dut, p, seed=seed)
    h.drift = drift
    h.start()
    await h.reset()
    await h.write(A_N, n)
    for _ in range(ticks(5.0)):
        if h.state() == S_TRIM:
            break
        await h.ticks_for(1)
    assert h.state() == S_TRIM, "the band search did not end within 5 us"
    band = int(dut.band.value)
    h.stop()
    return band


@cocotb.test()
async def dr3_target_on_band_boundary(dut):
    """DR3: N = 16 with the ring's frequency shifted (the model's drift_hz, from reset) so that
    N x fref lies exactly between the vmid frequencies of two adjacent bands b and b + 1 of
    the fit: their 128-cycle counts are equidistant from 128. The search picks one of the
    two, and the loop locks within 10 us at N x fref within 100 ppm. Then two searches alone
    with the target a quarter of the gap from each band: the nearer band must win (a search
    that keeps the slowest band still at or above the target, the one-sided search of DR3,
    picks b both times)."""
    p = fit("tt")
    n = 16
    ft = n * FREF
    vmid = p.levels["vmid"]
    fm = {b: p.f_band(b, vmid) for b in p.bands()}
    pair = [b for b in p.bands() if b + 1 in fm and fm[b] >= ft > fm[b + 1]]
    assert pair, "the fit has no two adjacent bands around %d x 250 MHz at vmid" % n
    b = pair[0]
    gap = fm[b] - fm[b + 1]
    drift = ft - 0.5 * (fm[b] + fm[b + 1])
    for k in (b, b + 1):
        v = p.vint_for(k, ft - drift)
        assert v is not None and L.VINT_MIN <= v <= L.VINT_MAX, (
            "band %d cannot reach the target inside vint's limits with the shift: the case "
            "would not test DR3" % k)
    h = LoopHarness(dut, p, seed=31)
    h.drift = drift
    h.start()
    await h.reset()
    h.watch("lock")
    await h.write(A_N, n)
    t = await lock_rise(h, LOCK_US)
    band = int(dut.band.value)
    assert t is not None, ("target on the boundary of bands %d and %d: no lock within %.0f us "
                           "(band %d chosen)" % (b, b + 1, LOCK_US, band))
    assert band in (b, b + 1), "the search chose band %d, not %d or %d" % (band, b, b + 1)
    await h.ticks_for(ticks(0.5))
    assert int(dut.lock.value) == 1, "lock fell after it rose"
    f, e = check_freq(h, n, "boundary of bands %d and %d" % (b, b + 1))
    h.stop()
    # the nearer band wins: target a quarter of the gap from band b + 1, then from band b
    near_slow = await _search_only(dut, p, n, ft - 0.25 * gap - fm[b + 1], seed=32)
    near_fast = await _search_only(dut, p, n, ft + 0.25 * gap - fm[b], seed=33)
    assert near_slow == b + 1, ("target a quarter of the gap from band %d: the search chose "
                                "band %d" % (b + 1, near_slow))
    assert near_fast == b, ("target a quarter of the gap from band %d: the search chose band %d"
                            % (b, near_fast))
    dut._log.info("target between bands %d and %d (ring shifted %+.1f MHz): band %d chosen, lock "
                  "%.2f us, vint %.3f V, %+.2f ppm; a quarter of the gap from band %d: band %d, "
                  "from band %d: band %d" % (b, b + 1, drift / 1e6, band, t, h.model.vint, e,
                                             b + 1, near_slow, b, near_fast))


# ------------------------------------------------------------------------------------------
# DR5: static phase error and the lock window

async def _static_error(dut, spe, expect_lock):
    p = fit("tt")
    w = p.lock_window
    assert 200e-12 < w < 300e-12, ("the fit's lock window %.0f ps is not between 200 and 300 ps: "
                                   "this case's errors would not straddle it" % (w * 1e12))
    n = 16
    h = await started(dut, p, seed=60 + int(spe * 1e12) // 100)
    h.watch("lock")

    async def offset_at_close():
        # gm's offset as charge a cycle, set when the loop closes (the code is then known):
        # the pump replaces it with UP pulses of width spe, so e settles at spe
        await RisingEdge(dut.cp_en)
        code = int(dut.code.value)
        h.model.q_os = spe * p.icp(code) * p.q_gain_up
    task = cocotb.start_soon(offset_at_close())
    await h.write(A_N, n)
    t_w = h.now_us() * 1e6
    await h.ticks_for(ticks(12.0))
    task.cancel()
    errs = [e for _, e in h.model.errors[-64:]]
    e_mean = statistics.mean(errs) if errs else float("nan")
    assert errs and abs(e_mean - spe) < 0.1 * spe, (
        "the model's static phase error is %.0f ps, not the %.0f ps this case sets" % (
            e_mean * 1e12, spe * 1e12))
    f, e = check_freq(h, n, "static error %.0f ps" % (spe * 1e12))
    rises = [(t - t_w) * 1e-6 for t, v, _ in changes(h, "lock", t_w, 1)]
    if expect_lock:
        assert rises and rises[0] <= LOCK_US, ("a static phase error of %.0f ps (window %.0f ps):"
                                               " no lock within %.0f us" % (
                                                   spe * 1e12, w * 1e12, LOCK_US))
        assert not changes(h, "lock", t_w + rises[0] * 1e6 + 1, 0), (
            "static error %.0f ps: lock fell after it rose" % (spe * 1e12))
        assert int(dut.lock.value) == 1, "static error %.0f ps: lock low at the end" % (spe * 1e12)
    else:
        assert not rises, ("a static phase error of %.0f ps (window %.0f ps) flagged lock %.2f "
                           "us after the write of N" % (spe * 1e12, w * 1e12, rises[0]))
        assert int(dut.lock.value) == 0, ("a static phase error of %.0f ps (window %.0f ps): "
                                          "lock is high at the end of the run" % (
                                              spe * 1e12, w * 1e12))
    dut._log.info("static phase error %.1f ps (window %.1f ps): lock %s; %+.2f ppm" % (
        e_mean * 1e12, w * 1e12, ("at %.2f us" % rises[0]) if rises else "never", e))
    h.stop()


@cocotb.test()
async def dr5_static_error_200ps_locks(dut):
    """DR5: gm's offset set so that the loop settles with a 200 ps static phase error (fb
    late): the lock window (the fit's, about 250 ps) accepts it, and lock rises within 10 us
    and holds to the end of a 12 us run."""
    await _static_error(dut, 200e-12, True)


@cocotb.test()
async def dr5_static_error_300ps_no_lock(dut):
    """DR5: the same with a 300 ps static phase error: the loop settles in frequency (within
    100 ppm) but lockwin flags late every cycle, and lock never rises in 12 us."""
    await _static_error(dut, 300e-12, False)


# ------------------------------------------------------------------------------------------
# DR8: N rewritten while locked

@cocotb.test()
async def dr8_n_rewritten_relocks(dut):
    """DR8: locked at N = 16, N is written 12, then 18, each while locked: lock falls, the
    divider is reset, n changes only while div_rstb = 0, and the loop relocks at the new N
    within 10 us of the write, at the new N x fref within 100 ppm."""
    p = fit("tt")
    h, t = await lock_at(dut, p, 16, seed=80)
    msg = ["N = 16: lock %.2f us" % t]
    for n in (12, 18):
        await h.ticks_for(ticks(0.3))
        assert int(dut.lock.value) == 1, "not locked before the write of N = %d" % n
        t_w = h.now_us() * 1e6
        await h.write(A_N, n)
        t = await lock_rise(h, LOCK_US)
        assert t is not None, "N rewritten to %d while locked: no relock within %.0f us" % (
            n, LOCK_US)
        assert changes(h, "div_rstb", t_w, 0), "N rewritten to %d: the divider was not reset" % n
        assert int(dut.n.value) == n, "N rewritten to %d: the divider's n is %d" % (
            n, int(dut.n.value))
        await h.ticks_for(ticks(0.3))
        assert int(dut.lock.value) == 1, "N = %d: lock fell after the relock" % n
        f, e = check_freq(h, n, "N rewritten to %d" % n)
        msg.append("N = %d: relock %.2f us after the write, %+.2f ppm" % (n, t, e))
    # every change of n came while the divider was held in reset
    for tn, v, _ in h.edges["n"]:
        rstb = [e for e in h.edges["div_rstb"] if e[0] <= tn]
        assert rstb and rstb[-1][1] == 0, "n changed to %s while the divider ran" % v
    dut._log.info("; ".join(msg))
    h.stop()


# ------------------------------------------------------------------------------------------
# DR11: bad register writes refused

@cocotb.test()
async def dr11_bad_writes_refused(dut):
    """DR11: while locked at N = 16, writes out of range (N = 0, 11, 19, 40, 255; band 8,
    255; code 16, 255), writes with a reserved CTRL bit (alone and with restart), and writes
    to each read-only register (STATUS, BAND_CODE, TRIM_D, EVENTS) are refused: each sets
    EVENTS.bus_err and STATUS.error, keeps the old value, and neither restarts the sequence
    nor disturbs lock. In-range writes at the ends (band 0 and 7, code 0 and 15) are taken
    without an error."""
    p = fit("tt")
    h, _ = await lock_at(dut, p, 16, seed=90)
    t0 = h.now_us() * 1e6
    names = ["CTRL", "N", "BAND_OVR", "CODE_OVR", "STATUS", "BAND_CODE", "TRIM_D", "EVENTS"]
    old = {a: await h.read(a) for a in (A_CTRL, A_N, A_BAND_OVR, A_CODE_OVR, A_BAND_CODE, A_TRIM_D)}
    bad = [(A_N, 0), (A_N, 11), (A_N, 19), (A_N, 40), (A_N, 255),
           (A_BAND_OVR, 8), (A_BAND_OVR, 255), (A_CODE_OVR, 16), (A_CODE_OVR, 255),
           (A_CTRL, 0x20), (A_CTRL, 0x40), (A_CTRL, 0x80), (A_CTRL, 0x21), (A_CTRL, 0xE7),
           (A_STATUS, 0x00), (A_STATUS, 0xFF), (A_BAND_CODE, 0x00), (A_TRIM_D, 0xFF),
           (A_EVENTS, 0x00)]
    for a, v in bad:
        await h.write(A_CTRL, 0x10)                      # err_clr
        ev = await h.read(A_EVENTS)
        assert ev & EV_BUS == 0, "EVENTS.bus_err not cleared by err_clr (EVENTS 0x%02x)" % ev
        await h.write(a, v)
        ev = await h.read(A_EVENTS)
        st = await h.read(A_STATUS)
        assert ev & EV_BUS, "write of 0x%02x to %s: not refused (EVENTS 0x%02x)" % (v, names[a], ev)
        assert st & 0x04, "write of 0x%02x to %s: STATUS.error not set (STATUS 0x%02x)" % (
            v, names[a], st)
        for ra, rv in old.items():
            got = await h.read(ra)
            assert got == rv, "after the write of 0x%02x to %s, %s reads 0x%02x, was 0x%02x" % (
                v, names[a], names[ra], got, rv)
    assert not changes(h, "lock", t0, 0), "lock fell during the refused writes"
    assert not changes(h, "div_rstb", t0, 0), "a refused write reset the divider"
    assert int(dut.n.value) == 16, "the divider's n moved to %d" % int(dut.n.value)
    for a, v in ((A_BAND_OVR, 0), (A_BAND_OVR, 7), (A_CODE_OVR, 0), (A_CODE_OVR, 15)):
        await h.write(A_CTRL, 0x10)
        await h.write(a, v)
        got = await h.read(a)
        ev = await h.read(A_EVENTS)
        assert got == v and not ev & EV_BUS, ("the in-range write of %d to %s: reads %d, "
                                              "EVENTS 0x%02x" % (v, names[a], got, ev))
    assert int(dut.lock.value) == 1, "lock low after the writes"
    dut._log.info("%d refused writes, each with bus_err and error set and the old values kept;"
                  " lock held throughout" % len(bad))
    h.stop()


# ------------------------------------------------------------------------------------------
# DR13: the trim at ss, N = 18, over 8 count-start phases

@cocotb.test()
async def dr13_trim_over_count_phases_ss(dut):
    """DR13: the ss fit at N = 18, from reset through the band search and the trim, 8 times
    with clk_div's skew spread over one divided period (the count-start phase) and a
    different jitter seed each time. The band is the same each time; D (TRIM_D) stays within
    +-1 count of the median; each code is the one the trim table gives for its D, and the
    codes differ by at most one step (only where a threshold lies inside D's +-1: the table
    puts each threshold midway between two codes, so either code is within half a code step,
    7.5 %, of the target, which the bandwidth budget allows); D is at least 44, the
    architecture's figure for a +-1 count to stay within +-2.3 % (Budgets)."""
    p = fit("ss")
    n = 18
    th = trim_table()
    b0 = G.search_band(p, n)
    period_ps = n / p.f_band(b0, p.levels["vmid"]) * 1e12
    rows = []
    for k in range(8):
        skew = 20.0 + k * period_ps / 8
        h = await started(dut, p, seed=130 + k, skew_ps=skew, jitter_ps=5.0)
        await h.write(A_N, n)
        ok = False
        for _ in range(ticks(9.0)):
            if h.state() == S_CLOSE:
                ok = True
                break
            await h.ticks_for(1)
        assert ok, "skew %.0f ps: the trim did not end within 9 us" % skew
        d = await h.read(A_TRIM_D)
        bc = await h.read(A_BAND_CODE)
        ev = await h.read(A_EVENTS)
        h.stop()
        assert not ev & (EV_TRIM | EV_CNT_TMO), "skew %.0f ps: trim or count error (EVENTS 0x%02x)" % (
            skew, ev)
        rows.append((skew, bc & 7, bc >> 4, d))
    dut._log.info("ss, N = %d: (skew ps, band, code, D) %s" % (
        n, ", ".join("(%.0f, %d, %d, %d)" % r for r in rows)))
    bands = {r[1] for r in rows}
    ds = [r[3] for r in rows]
    codes = [r[2] for r in rows]
    med = statistics.median(ds)
    assert len(bands) == 1, "the band differs over the count-start phases: %s" % sorted(bands)
    assert all(abs(d - med) <= 1 for d in ds), ("D over the 8 phases %s: not within +-1 of its "
                                                "median %.1f" % (ds, med))
    for (skew, _, c, d) in rows:
        assert c == sum(1 for t in th if d < t), "skew %.0f ps: code %d is not the table's for D %d" % (
            skew, c, d)
    assert max(codes) - min(codes) <= 1, "the codes over the phases spread more than one step: %s" % codes
    assert min(ds) >= 44, ("D = %d at ss, N = 18: below the 44 counts for which a +-1 count is "
                           "+-2.3 %% (architecture, Budgets)" % min(ds))


# ------------------------------------------------------------------------------------------
# L4: a drift after lock

def _range_down(p, band, vint):
    """The frequency the loop can take off by lowering vint to its limit (Hz)."""
    return p.f_band(band, vint) - p.f_band(band, L.VINT_MIN)


@cocotb.test()
async def l4_drift_beyond_range_relocks(dut):
    """L4: locked at N = 16, the ring speeds up (drift_hz ramped over 6 us) by the frequency
    that vint's range below its lock point can take off (the fit's curve of the chosen band,
    down to vint's limit) plus 5 % of N x fref. Lock holds while the drift stays within what
    vint can take off down to vlo (where the tuning curves flatten: the ramp is slow enough
    for the loop to track it there), and is lost once vint runs into the flat end of its curve
    and its limit (EVENTS.lock_lost); the logic then relocks through a fresh search at the same
    N within 10 us of the loss, at N x fref within 100 ppm."""
    p = fit("tt")
    n = 16
    h, t = await lock_at(dut, p, n, seed=110)
    await h.ticks_for(ticks(0.5))
    band0 = int(dut.band.value)
    v0 = h.model.vint
    room = _range_down(p, band0, v0)
    room_vlo = p.f_band(band0, v0) - p.f_band(band0, p.levels["vlo"])
    big = room + 0.05 * n * FREF
    t0 = h.now_us() * 1e6
    j0 = len(h.states)
    ramp = ticks(6.0)
    drifts = []
    for k in range(ramp + ticks(2.0)):
        h.drift = big * min(k + 1, ramp) / ramp
        drifts.append((h.now_us() * 1e6, h.drift, h.model.vint))
        await h.ticks_for(1)
        if changes(h, "lock", t0, 0):
            break
    lost = changes(h, "lock", t0, 0)
    assert lost, ("a drift of %.0f MHz (vint's room %.0f MHz): lock not lost within 2 us of "
                  "the ramp's end" % (big / 1e6, room / 1e6))
    t_lost = lost[0][0]
    d_lost, v_lost = [(d, v) for tt, d, v in drifts if tt <= t_lost][-1]
    assert d_lost >= room_vlo, ("lock was lost at a drift of %.0f MHz, within the %.0f MHz that "
                                "vint can take off down to vlo (vint %.3f V)" % (
                                    d_lost / 1e6, room_vlo / 1e6, v_lost))
    t_rel = await lock_rise(h, LOCK_US)
    assert t_rel is not None, "after the lost lock: no relock within %.0f us" % LOCK_US
    after = h.states[j0:]
    assert S_SEARCH in after, "no fresh search after the lost lock"
    await h.ticks_for(ticks(0.3))
    assert int(dut.lock.value) == 1, "lock fell after the relock"
    assert int(dut.n.value) == n, "relocked at n = %d" % int(dut.n.value)
    f, e = check_freq(h, n, "relock after the drift")
    ev = await h.read(A_EVENTS)
    assert ev & EV_LOST, "EVENTS.lock_lost not set (EVENTS 0x%02x)" % ev
    dut._log.info("band %d, vint %.3f V, room %.0f MHz (%.0f MHz down to vlo); drift ramped to "
                  "%.0f MHz over 6 us: lock lost at %.0f MHz (vint %.3f V), relocked %.2f us "
                  "later in band %d (%+.2f ppm)" % (
                      band0, v0, room / 1e6, room_vlo / 1e6, big / 1e6, d_lost / 1e6, v_lost,
                      t_rel, int(dut.band.value), e))
    h.stop()


@cocotb.test()
async def l4_small_drift_keeps_lock(dut):
    """L4: locked at N = 16, the ring speeds up by a third of what vint's range left below its
    lock point can take off, ramped over 4 us and held 2 us: lock stays high throughout, vint
    settles where the fit's curve gives N x fref less the drift (within 10 mV), and the
    frequency stays within 100 ppm of N x fref."""
    p = fit("tt")
    n = 16
    h, t = await lock_at(dut, p, n, seed=111)
    await h.ticks_for(ticks(0.5))
    band0 = int(dut.band.value)
    v0 = h.model.vint
    small = _range_down(p, band0, v0) / 3
    t0 = h.now_us() * 1e6
    ramp = ticks(4.0)
    for k in range(ramp):
        h.drift = small * (k + 1) / ramp
        await h.ticks_for(1)
    await h.ticks_for(ticks(2.0))
    assert not changes(h, "lock", t0, 0), ("a drift of %.0f MHz: lock fell %.2f us into it" % (
        small / 1e6, (changes(h, "lock", t0, 0)[0][0] - t0) * 1e-6))
    v_want = p.vint_for(band0, n * FREF - small)
    assert v_want is not None and abs(h.model.vint - v_want) < 10e-3, (
        "vint %.3f V, where the curve gives %s V" % (h.model.vint, v_want))
    f, e = check_freq(h, n, "small drift")
    dut._log.info("band %d: drift %.0f MHz over 4 us, vint %.3f -> %.3f V, lock held, %+.2f ppm"
                  % (band0, small / 1e6, v0, h.model.vint, e))
    h.stop()


# ------------------------------------------------------------------------------------------
# a reset in the middle of the trim

@cocotb.test()
async def reset_mid_trim_restarts_clean(dut):
    """issue 6, item 1 ('a reset in any state restarts cleanly'): at N = 18, rst_n is pulled
    low for 3 reference cycles at a time off the clock edges, in the middle of the trim's vhi
    count. During the reset every output is at its reset value; afterwards nothing is X or Z
    (the harness's count of unknown outputs stays 0), N is back at 16, and the loop locks
    within 10 us of the release at 16 x 250 MHz within 100 ppm."""
    p = fit("tt")
    h = await started(dut, p, seed=120)
    await h.write(A_N, 18)
    seen = False
    for _ in range(ticks(8.0)):
        if h.state() == S_TRIM and int(dut.vsel.value) == 2:
            seen = True
            break
        await h.ticks_for(1)
    assert seen, "the trim's vhi count did not start within 8 us"
    await h.ticks_for(100)
    assert h.state() == S_TRIM, "not in the trim when the reset came"
    await Timer(1300, unit="ps")
    dut.rst_n.value = 0
    await Timer(3 * T_PS, unit="ps")
    want = dict(div_rstb=0, preset=1, hold=1, cp_en=0, lock=0, lor=0, vsel=0, n=16, band=4,
                code=8, rdata=0)
    for name, v in want.items():
        got = getattr(dut, name).value
        assert got.is_resolvable and int(got) == v, "in reset, %s = %s (reset value %d)" % (
            name, got, v)
    dut.rst_n.value = 1
    h.watch("lock")
    t = await lock_rise(h, LOCK_US)
    assert t is not None, "no lock within %.0f us of the reset's release" % LOCK_US
    await h.ticks_for(ticks(0.3))
    assert int(dut.n.value) == 16, "after the reset n = %d, not 16" % int(dut.n.value)
    assert int(dut.lock.value) == 1, "lock fell after it rose"
    f, e = check_freq(h, 16, "after the reset")
    assert h.unknown == 0, "%d output readings were X or Z after the reset" % h.unknown
    dut._log.info("reset in the trim's vhi count: lock %.2f us after the release, %+.2f ppm, "
                  "no X" % (t, e))
    h.stop()


# ------------------------------------------------------------------------------------------
# register read-back

@cocotb.test()
async def register_readback(dut):
    """The register map (docs/interfaces.md, section "Logic: ctrl", Registers): every register
    reads its reset value after reset; N, BAND_OVR, CODE_OVR and CTRL read back what was
    written (restart and err_clr read 0); with both overrides and open_loop set by a restart
    the sequencer ends in OPEN, BAND_CODE and the outputs show the override values, and no
    write set an error."""
    p = fit("tt")
    h = await started(dut, p, seed=140)
    want = {A_CTRL: 0, A_N: 16, A_BAND_OVR: 4, A_CODE_OVR: 8, A_STATUS: 0,
            A_BAND_CODE: (8 << 4) | 4, A_TRIM_D: 0, A_EVENTS: 0}
    for a, v in want.items():
        got = await h.read(a)
        assert got == v, "after reset register %d reads 0x%02x, not 0x%02x" % (a, got, v)
    for v in (13, 18, 12):
        await h.write(A_N, v)
        got = await h.read(A_N)
        assert got == v, "N written %d reads %d" % (v, got)
    for v in range(8):
        await h.write(A_BAND_OVR, v)
        got = await h.read(A_BAND_OVR)
        assert got == v, "BAND_OVR written %d reads %d" % (v, got)
    for v in range(16):
        await h.write(A_CODE_OVR, v)
        got = await h.read(A_CODE_OVR)
        assert got == v, "CODE_OVR written %d reads %d" % (v, got)
    for v, r in ((0x0E, 0x0E), (0x02, 0x02), (0x04, 0x04), (0x08, 0x08), (0x00, 0x00),
                 (0x01, 0x00), (0x10, 0x00), (0x1E, 0x0E), (0x00, 0x00)):
        await h.write(A_CTRL, v)
        got = await h.read(A_CTRL)
        assert got == r, "CTRL written 0x%02x reads 0x%02x, not 0x%02x" % (v, got, r)
    await h.write(A_BAND_OVR, 5)
    await h.write(A_CODE_OVR, 11)
    await h.write(A_CTRL, 0x0F)                  # restart, band_ovr, code_ovr, open_loop
    await h.ticks_for(80)
    st = await h.read(A_STATUS)
    bc = await h.read(A_BAND_CODE)
    assert (st >> 3) & 7 == S_OPEN, "with both overrides and open_loop: state %d, not OPEN" % (
        (st >> 3) & 7)
    assert bc == (11 << 4) | 5, "BAND_CODE reads 0x%02x, not 0x%02x" % (bc, (11 << 4) | 5)
    assert int(dut.band.value) == 5 and int(dut.code.value) == 11, (
        "outputs band %d, code %d with the overrides 5, 11" % (int(dut.band.value),
                                                               int(dut.code.value)))
    ev = await h.read(A_EVENTS)
    assert ev == 0, "EVENTS reads 0x%02x after in-range writes only" % ev
    await h.write(A_CTRL, 0x00)
    h.stop()
