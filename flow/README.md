# flow/: the OpenROAD flow of ctrl

ctrl, Inskew's control logic (rtl/, ctrl.sv the top), through OpenROAD-flow-scripts
($FLOW_HOME, platform asap7) from RTL to the routed, filled layout and its final timing at
the slow and fast Liberty corners. It is the signoff bench `flow` (signoff/inskew.toml) and
the Makefile's target `flow`.

| file | what it is |
|---|---|
| config.mk | the flow's settings (below) |
| ctrl.sdc | clocks, port budgets, loads, the fanout limit and the clock-domain crossings, in ps and fF |
| corners.tcl | the final report's last step: each corner's worst slacks and electrical violators, into 6_corners.rpt |
| flow_bench.py | the bench: runs the flow from scratch, checks it, prints the figures |
| layout_png.py | the routed layout as a PNG, from the final GDS |

## Running it

    make flow                                   signoff sim signoff/inskew.toml flow, then the
                                                plot copied to docs/ctrl_routed.png
    python3 flow/flow_bench.py --dir DIR [--png FILE]   by hand, in DIR

The flow's work folder (WORK_HOME) is RUN/orfs, emptied at the start: nothing of an earlier
run is reused, and nothing is written into $FLOW_HOME or the project's tree. It runs with
NUM_CORES = 2 (`--cores 1` or INSKEW_FLOW_CORES=1 for one). Four runs on this machine, two
by hand and two through signoff sim (commits d90eaa0 to c359da7, `make flow` at c359da7
among them), took 227 to 239 s of wall time and 321 to 336 s of CPU time (the steps' own CPU
lines); detailed routing is about half of it. The bench gives up after 15 minutes.

## What it prints

Parsed from the flow's own final reports of the routed design (parasitics from OpenRCX):

| figure | from |
|---|---|
| setup_slack_ns, hold_slack_ns | the worse of the two corners, from 6_corners.rpt (corners.tcl: `worst_slack -corner`), checked against the flow's own worst of all corners (6_finish.rpt's worst slack, 6_report.json's hold) |
| drc_violations | detailed routing's last count (5_2_route.log, DRT-0199), checked against the entries of its report 5_route_drc.rpt |
| electrical_violations | max slew, max capacitance and max fanout violators of each corner (report_check_types in 6_corners.rpt), summed over the two corners, checked against the flow's own counts in 6_finish.rpt |
| setup_slack_slow_ns and so on | each corner's slacks |
| cell_count, flop_count, cell_area_um2, core_area_um2, utilisation_pct | 6_report.json (cells but the fill; taps and ties included) |
| flow_wall_s, flow_cpu_s | the make run's wall time; the steps' CPU lines summed |

Lines starting with `#` are not figures. The bench exits 1 with no figure when make fails, a
step's log lacks its closing time line or holds an [ERROR line, a final file or report is
missing, a line cannot be parsed, or the corners' figures disagree with the flow's own. It
always writes ctrl_routed.png (M1 to M7 and the vias, 600 x 600) into the run folder.

## Settings (config.mk) and why

- **RTL**: rtl/*.sv read by Yosys with read_slang (SYNTH_HDL_FRONTEND = slang), as
  rtl/check.sh reads it; the include folder rtl/ holds trim_table.svh. Paths count from
  config.mk's own folder, so a copy of the project (signoff's faults) runs its own files.
- **Corners**: synthesis maps against the slow Liberty (CORNER = WC; the platform's default is
  the fast one). Every later step times and repairs both corners in one session
  (CORNERS = slow fast, with $(WC_NLDM_LIB_FILES) and $(BC_NLDM_LIB_FILES)), so hold is
  repaired at the fast corner and setup at the slow one.
- **Floorplan**: a 24.192 um square die with a 22.032 um square core (481.8 um2). ctrl
  synthesises to 214 flops and 184 um2; after timing repair, ties and taps the cells take
  209.8 um2, 43.5 % of the core, which placement, the tree and routing take with no
  congestion (detailed routing ends clean after 4 iterations).
- **Synthesis** targets the SDC's first clock, clk_ref's 4000 ps (ABC's clock_period.txt), not
  clk_div's 1000 ps; the flow's repair meets the clk_div counter's paths, and the worst setup
  slack, 297.8 ps at the slow corner, is on u_div_cnt.cnt's count logic.
- **Margins**: HOLD_SLACK_MARGIN = 20 ps, so routing's small changes leave hold met (the
  final hold slack is 19.9 ps at the fast corner); SETUP_SLACK_MARGIN = 0.
- **Clock tree**: CTS_CLUSTER_SIZE = 16, at most the SDC's fanout limit.
- **Final report**: POST_FINAL_REPORT_TCL = corners.tcl.

## The constraints (ctrl.sdc)

- clk_ref at 4000 ps (250 MHz). clk_div at 1000 ps (1 GHz): the fastest the band search can
  see is band 0 at ff over N = 12, 10.36 GHz / 12 = 863 MHz (the blocks bench's fmax at ff,
  make check at commit fd8d2e5), so 1 GHz is 16 % above it. Uncertainty 40 ps setup, 10 ps
  hold.
- The register bus (addr, wdata, we, rdata) is synchronous to clk_ref: half the period to the
  outside, minimum 0. The outputs to the analog blocks (band, code, n, vsel, preset, div_rstb,
  cp_en, hold, lock, lor) get half the reference period to their wires, minimum 0. Inputs
  are driven by BUFx2, the clocks by BUFx4, outputs load 5 fF; fanout at most 16.
- **Crossings.** clk_ref and clk_div are asynchronous. Every path between them that no
  synchroniser takes is bounded at 0 ps in both directions, so that such a path fails setup
  and shows (a tightening, not a group: nothing is left untimed). Each crossing through a named
  synchroniser then has its own bound, which names its endpoint and so takes priority, and no
  hold check: into the first stages of u_div_cnt.u_sync_win and u_lor_det.u_sync_tog
  (from clk_ref) and of u_sync_ack and u_sync_lor (from clk_div), 1000 ps; the count into
  u_meas.u_sync_cnt (sync_bus, captured by handshake), 4000 ps; div_rstb into u_rst_div's
  clears, 1000 ps. lor (clk_div) reaches the ports cp_en, hold, lock and lor through ctrl's
  combining gates on purpose (DR2, R3-5): 1000 ps from lor's edge to the port.
- rst_n (into the two reset synchronisers' clears), early and late (into their sync2) are
  asynchronous: each is bounded at 1000 ps to its synchroniser, with no hold or removal check.

## The planted fault

tests/faults/lor_unsynchronised.patch makes seq read lor_det's clk_div flop directly instead
of through u_sync_lor. Row flow_setup catches it: setup slack -0.4159 ns (the path from
u_lor_det.lor to u_seq's state flops against the 0 ps bound, slow corner) against 0.2978 ns
without it (signoff's faults check, `signoff run CONFIG --only faults`, on a configuration
holding the flow bench and this fault alone, at commits d90eaa0 and c359da7; the patched flow
took 235 and 266 s of wall time). With one core (`--cores 1`, by hand at commit c359da7) the
unpatched flow took 332 s of wall time, with the same figures.

## What is not run

- **LVS.** The flow's `make lvs` fails as installed: its first step, the CDL netlist
  (scripts/cdl.tcl), needs CDL_FILE, a SPICE netlist of the standard cells, which the asap7
  platform does not set ("can't read ::env(CDL_FILE)"). No step of the bench depends on it.
- The flow's own KLayout DRC (`make drc`) is not run either; drc_violations is detailed
  routing's count.
- The platform's fast SIMPLE Liberty holds a third, non-unate arc on its HA, XOR and XNOR
  cells that the slow one lacks; OpenSTA keeps the two unate arcs that both corners have and
  warns (STA-1111, 28 lines a step).
