"""The loop model in the loop of the control logic, for cocotb on Icarus.

LoopHarness drives ctrl's clk_ref from the model's own 4 ns tick and its clk_div from the
model's ring phase: at each tick it reads what ctrl drives into the analog top (band, code,
n, div_rstb, cp_en, hold, preset, vsel), steps model.loop.Loop one reference period with
them, and schedules clk_div's rising edges at the times the model gives, each shifted by a
fixed skew and a jitter drawn from a seeded generator (design review DR1: the divided clock
never lines up with the reference exactly). The lock window's early and late follow the
model's PFD. The reference can be stopped high or low and started again (design review DR2,
DR15): the model still ticks, ctrl's clk_ref does not.

Everything is seeded: the same case gives the same run.

What a case can read besides the bus: per tick, the model's frequency at the tick's end
(.freqs) and the seq state (.states, read from ctrl's seq instance: a probe for the cases,
not a port); the time and the clk_div count of the last rising clk_ref edge
(.last_ref_rise_ps, .last_ref_rise_fb); the changes of ctrl's outputs named in watch()
(.edges); the ring's mean frequency over the last fb edges (mean_freq).
"""
import random

import os as _os
import sys as _sys

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

_sys.path.insert(0, _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
from model import loop as L

T_PS = 4000            # reference period, ps (timescale 1 ps)

_BINARY = frozenset("01")


def _level(v):
    """int(v) for a value read from the simulator (a Logic or LogicArray), None when it is not
    resolvable (an X or Z bit). Its string is tried first: a string of 0 and 1 only is
    resolvable and reads as that binary number, which is what int(v) gives, without cocotb
    building an object for each bit to test (once a tick for each output, it was a tenth of
    a lock run's time); any other string goes to the value's own test and conversion."""
    s = str(v)
    if _BINARY.issuperset(s):
        return int(s, 2)
    return int(v) if v.is_resolvable else None


class LoopHarness:
    def __init__(self, dut, params, seed=1, skew_ps=137.0, jitter_ps=5.0, q_os=0.0,
                 vint=None, trace=False):
        self.dut = dut
        self.p = params
        self.model = L.Loop(params, vint=vint, q_os=q_os)
        self.rng = random.Random(seed)
        self.skew_ps = skew_ps
        self.jitter_ps = jitter_ps
        self.ref = "run"           # 'run', 'high' or 'low'
        self.ticks = 0
        self.trace = trace
        self.log = []              # per tick: (tick, band, code, n, flags, vint, f, lock)
        self.fb_count = 0
        self.drift = 0.0           # added to the ring's frequency (Hz): the case of L4
        self.ctl = L.Controls()
        self.unknown = 0
        self._task = None
        self._tasks = []
        self.freqs = []            # per tick: the model's frequency at the tick's end (Hz)
        self.states = []           # per tick: seq's state at the tick's start (STATUS.state's code)
        self.clk_level = 0         # the level this harness drives on clk_ref
        self.last_ref_rise_ps = None   # sim time of the last rising clk_ref edge (ps)
        self.last_ref_rise_fb = 0      # fb_count at that edge
        self.edges = {}            # watch(): name -> [(sim time ps, new value, fb_count)]
        self._ctl_sigs = None      # ctrl's output handles, looked up at the first read
        self._st = None            # seq's state handle, looked up at the first read
        self._flags_set = None     # (early, late) this harness's last flags write set

    # ---- what ctrl drives
    def read_controls(self):
        """ctrl's outputs now. An output that is not 0 or 1 (X or Z: ctrl never reset) counts
        as its safe level: divider reset, pump off, hold and preset on, and is counted in
        self.unknown (a case may require it to stay zero after reset)."""
        if self._ctl_sigs is None:
            d = self.dut
            self._ctl_sigs = (d.band, d.code, d.n, d.div_rstb, d.cp_en, d.hold, d.preset,
                              d.vsel, (d.lock, d.lor, d.rdata))
        band, code, n, div_rstb, cp_en, hold, preset, vsel, others = self._ctl_sigs
        c = self.ctl

        def val(sig, safe):
            v = _level(sig.value)
            if v is None:
                self.unknown += 1
                return safe
            return v
        c.band = val(band, 0)
        c.code = val(code, 0)
        c.n = max(val(n, 16), 1)
        c.div_rstb = val(div_rstb, 0)
        c.cp_en = val(cp_en, 0)
        c.hold = val(hold, 1)
        c.preset = val(preset, 1)
        c.vsel = val(vsel, 0)
        # the other outputs, checked for X and Z only
        for sig in others:
            if _level(sig.value) is None:
                self.unknown += 1
        return c

    def start(self):
        d = self.dut
        d.clk_ref.value = 0
        d.clk_div.value = 0
        d.early.value = 0
        d.late.value = 0
        self._flags_set = None
        self._task = cocotb.start_soon(self._run())

    def stop(self):
        """End this harness's tick and its watchers (clk_ref and clk_div then stay still)."""
        for t in [self._task] + self._tasks:
            if t is not None and not t.done():
                t.cancel()
        self._tasks = []

    def watch(self, *names):
        """Record every change of the named ctrl outputs as (sim time ps, value, fb_count)."""
        for name in names:
            self.edges.setdefault(name, [])
            self._tasks.append(cocotb.start_soon(self._watch(name)))

    async def _watch(self, name):
        sig = getattr(self.dut, name)
        while True:
            await sig.value_change
            v = sig.value
            self.edges[name].append((get_sim_time(unit="ps"),
                                     int(v) if v.is_resolvable else None, self.fb_count))

    def now_us(self):
        return get_sim_time(unit="ps") * 1e-6

    def state(self):
        """seq's state now (the code STATUS.state reads), -1 if unknown: a probe."""
        if self._st is None:
            self._st = self.dut.u_seq.st
        v = _level(self._st.value)
        return -1 if v is None else v

    def mean_freq(self, edges=64):
        """The ring's mean frequency over the last `edges` fb periods of the model (Hz):
        N x (edges) / (time they span); None if there are fewer edges."""
        t = self.model.fb_times
        if len(t) < edges + 1:
            return None
        return self.ctl.n * edges / (t[-1] - t[-1 - edges])

    async def _pulse(self, times_ps, high_ps):
        """clk_div rising edges at the given offsets (ps) from now, each high for high_ps."""
        clk_div = self.dut.clk_div
        now = 0.0
        for t in times_ps:
            wait = int(round(t - now))
            if wait > 0:
                await Timer(wait, unit="ps")
            now += max(wait, 0)
            clk_div.value = 1
            self.fb_count += 1
            await Timer(int(high_ps), unit="ps")
            now += int(high_ps)
            clk_div.value = 0

    async def _flags(self, early, late):
        await Timer(1000, unit="ps")        # lockwin's flags settle about 340 ps after refd
        d = self.dut
        d.early.value = int(early)
        d.late.value = int(late)

    async def _run(self):
        d = self.dut
        clk_ref, early_in, late_in = d.clk_ref, d.early, d.late
        while True:
            ctl = self.read_controls()
            ref = self.ref
            if ref in ("run", "high"):
                if self.clk_level == 0:
                    self.last_ref_rise_ps = get_sim_time(unit="ps")
                    self.last_ref_rise_fb = self.fb_count
                clk_ref.value = 1
                self.clk_level = 1
            else:
                clk_ref.value = 0
                self.clk_level = 0
            self.model.drift_hz = self.drift
            edges = self.model.tick(ctl, ref)
            f = self.model.frequency(ctl)
            self.freqs.append(f)
            try:
                self.states.append(self.state())
            except AttributeError:
                self.states.append(-1)
            if edges:
                # skew and jitter of the divided clock as it reaches ctrl (DR1)
                times = sorted(max(1.0, e * 1e12 + self.skew_ps + self.rng.gauss(0.0, self.jitter_ps))
                               for e in edges)
                high = max(200.0, min(0.45e12 * ctl.n / max(f, 1e8), 2000.0))
                # the high time stays under half the divided period, so a tick's first edge
                # never lands before the last tick's fall
                cocotb.start_soon(self._pulse(times, high))
            # the lock window's flags 1 ns on; the write is left out when both inputs already
            # hold the values it would write and the last write to them was this harness's own
            # (not on its first tick: a harness before it may still have a write of its flags
            # pending): that write would change nothing in the simulator, and leaving it out
            # saves a task, a timer and a write phase on most ticks
            flags = (int(self.model.early), int(self.model.late))
            if (self._flags_set != flags or _level(early_in.value) != flags[0]
                    or _level(late_in.value) != flags[1]):
                cocotb.start_soon(self._flags(*flags))
                self._flags_set = flags
            self.ticks += 1
            if self.trace:
                self.log.append((self.ticks, ctl.band, ctl.code, ctl.n, ctl.preset, ctl.hold,
                                 self.model.vint, f, int(d.lock.value)))
            await Timer(T_PS // 2, unit="ps")
            if ref == "run":
                clk_ref.value = 0
                self.clk_level = 0
            await Timer(T_PS - T_PS // 2, unit="ps")

    # ---- the register bus, synchronous to clk_ref
    async def write(self, addr, data):
        d = self.dut
        await RisingEdge(d.clk_ref)
        await Timer(500, unit="ps")
        d.addr.value = addr
        d.wdata.value = data
        d.we.value = 1
        await RisingEdge(d.clk_ref)
        await Timer(500, unit="ps")
        d.we.value = 0

    async def read(self, addr):
        d = self.dut
        await RisingEdge(d.clk_ref)
        await Timer(500, unit="ps")
        d.addr.value = addr
        d.we.value = 0
        await RisingEdge(d.clk_ref)
        await Timer(500, unit="ps")
        return int(d.rdata.value)

    async def reset(self, cycles=4, after=4):
        """rst_n low for `cycles` reference periods, then `after` more periods for ctrl's
        reset synchronisers to release (a bus write before that is not taken)."""
        d = self.dut
        d.rst_n.value = 0
        d.we.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        await Timer(cycles * T_PS, unit="ps")
        d.rst_n.value = 1
        await Timer(after * T_PS, unit="ps")

    async def ticks_for(self, n):
        """Wait n model ticks (reference periods), whether the reference runs or not."""
        await Timer(n * T_PS, unit="ps")

    async def wait_lock(self, max_us, hold_us=0.0):
        """Time (us, from now) of the last rise of lock that stays high to the end of max_us,
        having stayed high at least hold_us; None if lock is low at the end. Polled once a
        reference period (the flag changes on clk_ref)."""
        lock = self.dut.lock
        n = int(max_us * 1e6 / T_PS)
        last_rise, prev = None, int(lock.value)
        for k in range(n):
            await Timer(T_PS, unit="ps")
            v = int(lock.value)
            if v and not prev:
                last_rise = (k + 1) * T_PS * 1e-6
            prev = v
        if not prev:
            return None
        if last_rise is None:
            last_rise = 0.0
        if max_us - last_rise < hold_us:
            return None
        return last_rise
