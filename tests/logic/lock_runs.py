"""Lock from reset, band search and trim included, at each N = 12..18: the RTL with the loop
model in the loop (cocotb on Icarus). The blocks bench runs it with its own corner's fit.

Environment: INSKEW_FIT (the fit, JSON), INSKEW_OUT (results, JSON), INSKEW_NS (e.g.
"12,13,...,18"), INSKEW_QOS (the charge, in coulomb, that gm's offset
takes from vx each REF phase in the worst mismatch seed: the model's static phase error is
then that over the pump current, second review case 3), INSKEW_RUN_US (the run's length after the write of N).

For each N: reset, a write of N (which starts the sequence over with the divider reset), then
INSKEW_RUN_US of run. lock_us is the last rise of ctrl's lock flag that stays high to the end
(from the write); the band and pump code are ctrl's outputs at the end, D the trim count read
from its register, vint and the frequency the model's at the end.
"""
import json
import os

import os as _os
import sys as _sys

import cocotb

_sys.path.insert(0, _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
from model import fit as F
from harness import LoopHarness

A_N, A_TRIM_D = 1, 6


@cocotb.test()
async def lock_from_reset(dut):
    p = F.Params.from_json(os.environ["INSKEW_FIT"])
    ns = [int(x) for x in os.environ.get("INSKEW_NS", "12,13,14,15,16,17,18").split(",")]
    q_os = float(os.environ.get("INSKEW_QOS", "0"))
    run_us = float(os.environ.get("INSKEW_RUN_US", "14"))
    out = {}
    for k, n in enumerate(ns):
        h = LoopHarness(dut, p, seed=100 + n, q_os=q_os)
        h.start()
        await h.reset()
        await h.write(A_N, n)
        t_lock = await h.wait_lock(run_us)
        d = await h.read(A_TRIM_D)
        c = h.read_controls()
        f = h.model.frequency(c)
        out[str(n)] = dict(lock_us=t_lock, band=c.band, code=c.code, trim_d=d,
                           vint=h.model.vint, f_hz=f, ticks=h.ticks)
        h._task.cancel()
        dut._log.info("N = %d: lock %s us, band %d, code %d, D %d, vint %.3f V, f %.4f GHz"
                      % (n, t_lock, c.band, c.code, d, h.model.vint, f / 1e9))
    with open(os.environ["INSKEW_OUT"], "w") as fh:
        json.dump(out, fh, indent=1)
