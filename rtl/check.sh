#!/usr/bin/env bash
# Checks of the control logic in rtl/ (ctrl the top), for the lead to call:
#   1. the trim table equals what its generator writes for the target named in its header;
#   2. verilator --lint-only -Wall, no waivers;
#   3. Yosys with read_slang: reads and synthesises ctrl; no latch cell, no logic loop
#      (yosys-slang turns an incomplete always_comb into a loop, not a latch), check -assert;
#   4. the directed Icarus smoke test tests/rtl_smoke/tb_smoke.sv (not the logic bench).
# Usage: rtl/check.sh [lint|synth|table|smoke]...   (no argument: all four, in that order)
# Exits non-zero at the first check that fails or cannot run; logs go to build/rtl/.
set -euo pipefail
cd "$(dirname "$0")/.."
OUT=build/rtl
mkdir -p "$OUT"
PY=${PY:-python3}

need() { command -v "$1" >/dev/null || { echo "rtl check: $1 is missing" >&2; exit 1; }; }

table() {
  need "$PY"
  local target
  target=$(sed -n '1s/.*--target \([0-9][0-9]*\);.*/\1/p' rtl/trim_table.svh)
  [ -n "$target" ] || { echo "table: no target in the header of rtl/trim_table.svh" >&2; exit 1; }
  "$PY" rtl/gen_trim_table.py --target "$target" > "$OUT/trim_table.svh"
  if cmp -s "$OUT/trim_table.svh" rtl/trim_table.svh; then
    echo "table: rtl/trim_table.svh equals gen_trim_table.py --target $target"
  else
    echo "table: rtl/trim_table.svh differs from gen_trim_table.py --target $target" >&2
    exit 1
  fi
}

lint() {
  need verilator
  if verilator --lint-only -Wall -Irtl --top-module ctrl rtl/*.sv > "$OUT/lint.log" 2>&1; then
    echo "lint: verilator --lint-only -Wall -Irtl --top-module ctrl rtl/*.sv: clean"
  else
    cat "$OUT/lint.log" >&2
    echo "lint: FAILED" >&2
    exit 1
  fi
}

synth() {
  need yosys
  local log="$OUT/synth.log"
  if ! yosys -l "$log" -p "read_slang rtl/*.sv --top ctrl; synth -top ctrl; check -assert; \
        tee -o $OUT/stat.txt stat; \
        select -assert-none t:\$_DLATCH* t:\$_DLATCHSR* t:\$dlatch* t:\$adlatch* t:\$_SR_* t:\$sr" \
        > /dev/null 2>&1; then
    grep -E "ERROR|Warning" "$log" >&2 || true
    echo "synth: FAILED (log $log)" >&2
    exit 1
  fi
  if grep -qiE "found logic loop|latch inferred" "$log"; then
    grep -iE "found logic loop|latch inferred" "$log" >&2
    echo "synth: FAILED: a logic loop or a latch (log $log)" >&2
    exit 1
  fi
  local cells flops
  cells=$(awk '/cells$/ {print $1; exit}' "$OUT/stat.txt")
  flops=$(awk '/\$_DFF/ {s += $1} END {print s + 0}' "$OUT/stat.txt")
  echo "synth: yosys read_slang + synth -top ctrl: $cells cells, $flops flops, no latches, no loops"
}

smoke() {
  need iverilog
  need vvp
  iverilog -g2012 -Irtl -o "$OUT/smoke.vvp" -s tb_smoke rtl/*.sv tests/rtl_smoke/tb_smoke.sv \
    > "$OUT/smoke_build.log" 2>&1 || { cat "$OUT/smoke_build.log" >&2; echo "smoke: build FAILED" >&2; exit 1; }
  # clk_div 100 ps behind clk_ref once locked, then 10 ps ahead of the next edge (3990 ps)
  local skew log line
  for skew in 100 3990; do
    log="$OUT/smoke_skew$skew.log"
    vvp -n "$OUT/smoke.vvp" +skew=$skew > "$log" 2>&1 || { cat "$log" >&2; echo "smoke: run FAILED" >&2; exit 1; }
    line=$(grep -E '^rtl smoke: cases = [0-9]+ failures = [0-9]+$' "$log" | tail -n 1)
    [ -n "$line" ] || { cat "$log" >&2; echo "smoke: no summary line" >&2; exit 1; }
    echo "smoke: skew $skew ps: ${line#rtl smoke: } (log $log)"
    grep -q 'failures = 0$' <<< "$line" || { grep FAIL "$log" >&2; exit 1; }
  done
}

steps=("$@")
[ ${#steps[@]} -gt 0 ] || steps=(table lint synth smoke)
for s in "${steps[@]}"; do
  case "$s" in
    table|lint|synth|smoke) "$s" ;;
    *) echo "rtl check: unknown step $s" >&2; exit 2 ;;
  esac
done
