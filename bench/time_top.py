#!/usr/bin/env python3
"""Time a 20 ns run of the whole top deck (design review DR9): the cost that sets the loop
bench's length. Prints the devices simulated, the time points and the CPU seconds of ngspice.

    python3 bench/time_top.py [--corner tt] [--stop 20e-9]
"""
import argparse
import os
import re
import resource
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import loop  # noqa: E402



def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--stop", type=float, default=20e-9)
    a = ap.parse_args()
    sr.corner_env(a.corner)
    ics = loop.ring_ics()
    ics += " " + loop.analog_ics(3, 6, 16, 0.36)
    step = 1.0 / (50 * 4e9)
    body = loop.deck(3, 6, 16, 0.36, t_ref0=1e-9, stop=a.stop, ics=ics, step=step)
    devices = sum(1 for line in open(os.environ["SIGNOFF_NETLIST"]) if re.match(r"^N", line))
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    _, d = sr.run("time_top", body, stop=a.stop, vectors=["v(q0)"])
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime
    print("corner = %s" % a.corner)
    print("devices = %d" % devices)
    print("stop_ns = %g" % (a.stop * 1e9))
    print("time_points = %d" % len(d["time"]))
    print("cpu_s = %.1f" % cpu)
    print("wall_s = %.1f" % (time.time() - t0))
    print("cpu_s_per_100ns = %.0f" % (cpu * 100e-9 / a.stop))


if __name__ == "__main__":
    main()
