# ctrl.sdc: constraints of ctrl, Inskew's control logic, on asap7 (times in ps, loads in fF,
# as the kit's Liberty counts them). The clock domains and crossings are those of
# rtl/ctrl.sv's header; each crossing below names the synchroniser that serves it.

# ---- clocks
# clk_ref: the 250 MHz reference.
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
# clk_div: the divider's output fb. Fastest while the band search tries band 0 at ff over
# N = 12: 10.36 GHz / 12 = 863 MHz (the blocks bench's fmax at ff, make check at commit
# fd8d2e5). 1000 ps is 1 GHz, 16 % above that.
create_clock -name clk_div -period 1000 [get_ports clk_div]
# Jitter: the ring's divided edge and the reference's, a few ps rms each; 40 ps for setup
# and 10 ps for hold cover them with the tree's own variation.
set_clock_uncertainty -setup 40 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# ---- drivers, loads and the fanout limit
# Inputs come from small logic drivers (the PHY's register bus, lockwin's flag buffers);
# the clocks from the reference receiver and the divider's output stage.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {clk_ref clk_div}]
# Outputs drive the analog blocks' switch and level-shifter gates (a few fF) and the
# bus's read mux, with their wires: 5 fF.
set_load 5 [all_outputs]
set_max_fanout 16 [current_design]

# ---- the register bus (addr, wdata, we in; rdata out): synchronous to clk_ref
# The PHY's controller launches and captures it on the same reference; half the period is
# left to it and its wires. The minimum of 0 lets the bus change right at the edge.
set bus_in  [get_ports {addr[*] wdata[*] we}]
set_input_delay  -clock clk_ref -max 2000 $bus_in
set_input_delay  -clock clk_ref -min 0    $bus_in
set_output_delay -clock clk_ref -max 2000 [get_ports {rdata[*]}]
set_output_delay -clock clk_ref -min 0    [get_ports {rdata[*]}]

# ---- outputs to the analog blocks, launched by clk_ref flops
# band, code, n, vsel, preset, div_rstb, and the clk_ref parts of cp_en, hold and lock:
# the ring, pump, filter and divider take them at the next reference edge; half the period
# is left to the wires and the level change. No clocked capture outside: minimum 0.
set ana_out [get_ports {band[*] code[*] n[*] vsel[*] preset div_rstb cp_en hold lock lor}]
set_output_delay -clock clk_ref -max 2000 $ana_out
set_output_delay -clock clk_ref -min 0    $ana_out

# ---- crossings between clk_ref and clk_div
# The two clocks are asynchronous (clk_div's phase and frequency are free while searching).
# A path between them that no synchroniser takes has no safe delay at all: both directions
# are bounded at 0 ps, so that such a path fails setup and shows. Each crossing through a
# synchroniser then gets its own bound (set_max_delay -ignore_clock_latency, which takes
# priority over the clock-to-clock bound because it names the endpoint), and no hold check:
# the synchroniser's first stage takes the data at any phase.
set_max_delay 0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_max_delay 0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]

# clk_ref -> clk_div, into sync2's first stage: the count window (u_meas.win into
# u_div_cnt.u_sync_win) and the reference toggle (u_lor_det.ph[1] into u_lor_det.u_sync_tog).
# Bound: one clk_div period, so that each level arrives within one edge of where it starts.
set to_div_sync [get_pins {u_div_cnt.u_sync_win.meta*/D u_lor_det.u_sync_tog.meta*/D}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_ref] -to $to_div_sync
set_false_path -hold -from [get_clocks clk_ref] -to $to_div_sync

# clk_div -> clk_ref, into sync2's first stage: the count ack (u_div_cnt.ack into u_sync_ack)
# and the loss-of-reference flag (u_lor_det.lor into u_sync_lor). Bound: one clk_div period.
set to_ref_sync [get_pins {u_sync_ack.meta*/D u_sync_lor.meta*/D}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_div] -to $to_ref_sync
set_false_path -hold -from [get_clocks clk_div] -to $to_ref_sync

# clk_div -> clk_ref, the count itself (u_div_cnt.cnt into u_meas.u_sync_cnt, sync_bus):
# captured only once the handshake shows it still, at least one clk_div period and two
# reference periods after its last change (rtl/div_cnt.sv, rtl/meas.sv). Bound: one
# reference period, so that every bit has settled a period before the capture.
set to_ref_bus [get_pins {u_meas.u_sync_cnt.q*/D}]
set_max_delay 4000 -ignore_clock_latency -from [get_clocks clk_div] -to $to_ref_bus
set_false_path -hold -from [get_clocks clk_div] -to $to_ref_bus

# clk_ref -> clk_div, the divider reset into the clk_div domain's reset synchroniser
# (u_seq.div_rstb through the AND with rst_n into u_rst_div's asynchronous clears): it
# clears the domain with no clock, and u_rst_div releases it on a clk_div edge. Bound: one
# clk_div period (the recovery check).
set to_div_rst [get_pins {u_rst_div.*/RESETN}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_ref] -to $to_div_rst
set_false_path -hold -from [get_clocks clk_ref] -to $to_div_rst

# clk_div -> the ports: ctrl.sv combines lor (a clk_div flop) into hold, cp_en and lock, and
# drives lor, so that a lost reference acts from the clock that still runs (design review
# DR2, R3-5). Those paths count from lor's clk_div edge: 1000 ps to the port, one clk_div
# period. The timer subtracts the port's output delay (2000 ps, above) from a max delay to
# it, so the bound is written as their sum.
set lor_out [get_ports {cp_en hold lock lor}]
set_max_delay [expr {1000 + 2000}] -from [get_pins {u_lor_det.lor*/CLK}] -to $lor_out

# ---- asynchronous inputs
# rst_n, early and late have no clock. Each is given a zero input delay against clk_ref only
# so that the timer starts its paths (without it they are unclocked and check_setup counts
# their synchronisers' first stages as unconstrained endpoints); what binds them are the
# bounds below, which name their endpoints and so take priority over the clock relation.
set async_in [get_ports {rst_n early late}]
set_input_delay -clock clk_ref 0 $async_in

# rst_n: asynchronous, active low, taken only by the two reset synchronisers (u_rst_ref,
# and u_rst_div through the AND with div_rstb), which release their domains on their own
# clock edges. Bound: one clk_div period to their clears; no removal check.
set rst_sync_clr [get_pins {u_rst_ref.*/RESETN u_rst_div.*/RESETN}]
set_max_delay 1000 -from [get_ports rst_n] -to $rst_sync_clr
set_false_path -hold -from [get_ports rst_n] -to $rst_sync_clr

# early, late: lockwin's flags, asynchronous to clk_ref, each taken by its sync2 (u_sync_early,
# u_sync_late). Bound: 1000 ps from the port to the first stage; no hold check.
set el_sync [get_pins {u_sync_early.meta*/D u_sync_late.meta*/D}]
set_max_delay 1000 -from [get_ports {early late}] -to $el_sync
set_false_path -hold -from [get_ports {early late}] -to $el_sync
