#!/usr/bin/env python3
"""Compare the printed figures of two bench runs.

    python3 bench/cmp_figures.py BEFORE.log AFTER.log

Reads every `name = number` line of each bench's output and lists each figure with both
values and its relative change, largest first; a figure printed by one run only is listed as
missing. Exits 0 in every case: it reports, it does not judge.
"""
import re
import sys

_FIG = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def figures(path):
    out = {}
    for line in open(path):
        m = _FIG.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def main(a_path, b_path):
    a, b = figures(a_path), figures(b_path)
    rows = []
    for k in sorted(set(a) | set(b)):
        if k not in a or k not in b:
            rows.append((float("inf"), k, a.get(k), b.get(k), "missing"))
            continue
        x, y = a[k], b[k]
        r = 0.0 if x == y else (abs(y - x) / abs(x) if x else float("inf"))
        rows.append((r, k, x, y, "%.3g %%" % (100 * r)))
    rows.sort(key=lambda r: -r[0])
    print("# %d figures before, %d after, %d in both, %d changed" % (
        len(a), len(b), len(set(a) & set(b)), sum(1 for r in rows if r[0] > 0)))
    for _, k, x, y, txt in rows:
        print("%-28s %14s %14s %10s" % (k, x, y, txt))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
