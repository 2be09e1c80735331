# Inskew leaf interfaces

The contract between the leaves in spice/, refining the port table of the architecture
(Inskew architecture, section "Blocks, one file each"). Every leaf is `.subckt NAME vdd vss
PORTS...`, one file `spice/NAME.spice`, hand-written on the ASAP7 models (nmos_lvt, pmos_lvt,
nmos_slvt, pmos_slvt, nmos_rvt, pmos_rvt; device names start with N).

## Conventions

- Supply vdd is 0.665 to 0.735 V; every logic signal swings rail to rail.
- Every R and C that is a design element is written `{value*rscale}` or `{value*cscale}`.
- Every internal net of a leaf carries `{0.15f*wire}` to vss; the top puts `{1f*wire}` on each
  net between leaves and 10 fF on each quadrature output.
- Each device has a short comment beside it giving the reason for its size.
- Currents between leaves are delivered as currents: bias sources (PMOS mirror outputs) into
  a diode-connected NMOS of the receiving leaf at its port.

## Polarity

Loop sign: ref leading fb (ring too slow) gives UP, the pump sources charge into vx, vprop
rises, the ring speeds up. Gm,NEG sinks Gm,NEG x (vprop - vref) from vx; Gm,INT sources
Gm,INT x (vprop - vref) into vint. Higher vint or vprop = faster ring. Band code b2 b1 b0
(binary, b0 the LSB): 0 fastest, 7 slowest ("band code up = slower").

## Ports and levels

| leaf | ports after vdd vss | levels |
|---|---|---|
| bias | pd vref vlo vmid vhi ibgm ibcp | pd = 1 powers down. vref = vmid = vdd/2 (resistor ladder); vlo = vmid - 0.1 V, vhi = vmid + 0.1 V. ibgm: gm's tail bias current, sourced into gm's NMOS diode. ibcp: pump unit current I0, sourced into cp's NMOS diode, from four half-scale replicas of gm's outneg path driven by -(vhi - vlo)/4: ibcp = 0.5 Gm,NEG (vhi - vlo), about 10 uA at tt (design review DR4); its output node sits near 0.34 V whatever cp's diode voltage |
| pfd | ref fb rstb up upb dn dnb refd | rstb = 0 holds up = dn = 0. refd is ref after the internal 300 ps delay, brought out for lockwin (second review, case 1) |
| lockwin | ref fb up dn early late | ref is pfd's refd. late = fb later than refd by more than about 250 ps, early = fb earlier by more than about 250 ps; each held until the next sample. UP and DN are sampled about 340 ps after refd and fb rise: the PFD's reset pulse and the flop's own delay add to the sample time, so a literal 250 ps sample would flag errors from about 165 ps |
| cp | up upb dn dnb c0 c1 c2 c3 en ibcp vref vx | I = I0 x 1.149^code (code = c3..c0 binary, 0..15), about 10 uA at code 0 and 39 uA at code 9 to 10; en = 0 steers both currents away from vx; off current goes to a buffered copy of vref made inside cp, never to vref itself (second review, case 4) |
| nonovl | ref phr phrb phs phsb | Only ref's rising edge counts (design review R3-7): phr is a window of its own width from about 80 ps after the edge (1.90 / 2.06 / 1.80 ns at tt / ss / ff, 1.79 to 2.06 ns over the rating; within 0.03 % at 45 and 55 % duty), made by a latch set on the edge and cleared by a MOS timer; phs follows phr's fall after at least 30 ps of non-overlap and ends by its time-out about 1.5 ns later, or at the next rising edge. A reference stopped high or low gives the last edge's window and SW phase and nothing more (DR15) |
| dtlf | vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 vlo vmid vhi vref | C1 = 227 fF on vx, C2 = 23 fF on vprop, C3 = 4.5 pF on vint (all x cscale). SW1 joins vx to vprop during phs when hold = 0; it is a T-switch whose middle is tied to vref while it is open, so vprop holds when vx is pulled to a rail (a lost reference, design review R3-5). preset = 1 ties vint to the level vsel picks (vsel1 vsel0: 00 vmid, 01 vlo, 10 vhi, 11 vmid) and vprop, vx to vref. vint's preset level comes from dtlf's own 7 kohm ladder in the bias ladder's ratios (5/14, 7/14, 9/14 of vdd), on only while preset = 1 (100 uA, 70 uW at tt; 4 uA keep it at mid-rail while off), through rvt gates: vint settles within 0.5 mV in the trim's 32 cycles (design review R3-4). The vlo, vmid and vhi inputs are no longer used (kept for the port contract) |
| gm | inp inn phr phs hold ibgm outneg outint | inp = vprop, inn = vref. One degenerated input pair, two scaled outputs: outneg sinks Gm,NEG = 100 uS x (inp - inn) from vx, outint sources Gm,INT = 6.8 uS x (inp - inn) into vint, both only while phr = 1 and hold = 0. phs = 1 (the SW phase) ties the pair's input to inn and samples each output's null (correlated double sampling); hold = 1 samples as well, so the offset loops stay settled while the outputs are shut. ibgm: 5 uA sourced by bias into gm's NMOS diode |
| vco | vint vprop b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 | ph k lags ph0 by k x 45 degrees. vint 0.15..0.55 V and vprop about vdd/2 each drive only a follower's gate inside vco (vprop about 1 fF); the followers' outputs are summed 5 : 1 into one starving gate, so KVCO_P / KVCO_I = 1/5 by construction (measured 0.198 to 0.209 at the lock points of N = 12..18, tt / ss / ff and both supply ends). Near 4 GHz KVCO_I (chord vlo..vhi of the band) is 4.6 to 5.2 GHz/V and KVCO_P 1.0 to 1.2 GHz/V over the corners; the loop is set from the measured values (kvco_b*, kvcop_b*). Each band bit drives one inverter inside vco. The leaf draws about 0.72 mW at 4 GHz at tt |
| div | ck n0 n1 n2 n3 n4 rstb fb | N = n4..n0 binary, 12..18; rstb = 0 holds the divider reset and must last at least 12 ck cycles; fb rises once every N ck cycles, retimed on ck. n2 is not decoded: over 12..18, n2 = n3 = not n4 |
| quad | i0 i45 i90 i135 i180 i225 i270 i315 q0 q90 q180 q270 ck | i0..i315 = ph0..ph7. q0..q270 are ph0, ph2, ph4, ph6 through matched two-inverter chains; ck is one inverter from ph5 (in phase with ph1); ph1, ph3, ph7 drive dummy inverters loaded like ck, so every odd ring node carries the same load |

The quad leaf carries the eight ring phases, where the architecture's table names only
four: the divider's buffer and its dummies sit in it, so its ports are all eight phases and
ck. The pfd leaf has one port more than the architecture's table, refd (second review, case
1).

## Logic: ctrl

The control logic is synthesisable SystemVerilog in rtl/, one module a file, ctrl the top
(Inskew architecture, section "Logic (SystemVerilog, rtl/, one module a file; ctrl.sv the
top)"). No delays and no initial blocks. `rtl/check.sh` runs its checks (the trim table
against its generator, Verilator lint, Yosys synthesis, the Icarus smoke test).

| file | module | clock | what it does |
|---|---|---|---|
| ctrl.sv | ctrl | both | the top: wiring, the two reset synchronisers, the synchronisers into clk_ref, the meas owner mux; hold and lock combine lor (below) |
| seq.sv | seq | clk_ref | start-up sequencer; drives every output to the analog top from a flop |
| band_search.sv | band_search | clk_ref | 3-step binary search of the band at vmid, then the neighbour's count (DR3) |
| bw_trim.sv | bw_trim | clk_ref | counts at vlo and vhi, D, pump code from rtl/trim_table.svh |
| trim_table.svh | (include) | - | 15 thresholds, written by rtl/gen_trim_table.py --target D_T (now 192); do not edit |
| lock_det.sv | lock_det | clk_ref | lock after 5 good windows of 32, lost after 2 bad |
| lor_det.sv | lor_det | clk_ref toggle, clk_div watcher | loss of reference (DR1, DR2) |
| regs.sv | regs | clk_ref | the eight registers below |
| meas.sv | meas | clk_ref | one clk_div count: settle, window, handshake, capture (shared by search, trim and lock_det) |
| div_cnt.sv | div_cnt | clk_div | the divided-clock counter, 10 bits, saturating |
| sync2.sv | sync2 | destination | a level through two flops |
| sync_bus.sv | sync_bus | destination | a multi-bit value captured when a handshake says it is still |
| rst_sync.sv | rst_sync | destination | asynchronous assert, release on the second clock edge |

The brief asked for modules ctrl, seq, band_search, bw_trim, lock_det, lor_det, regs and the
synchronisers; meas and div_cnt are added so that one counter serves the three users, and
div_cnt is 10 bits where the plan said 9: the band search's 128-cycle counts need 9 bits (307
at a 600 MHz clk_div), the trim's 256-cycle counts at vhi need 10 (614 at 600 MHz).

### Ports

Ports are as the brief named them; none was added. Reset values hold while rst_n is low.

| port | dir | width | domain | meaning | reset |
|---|---|---|---|---|---|
| clk_ref | in | 1 | - | reference, 250 MHz | |
| clk_div | in | 1 | - | divider output fb: 70 to 700 MHz when running (lor_det needs at least about 70 MHz); stopped while div_rstb = 0 | |
| rst_n | in | 1 | async | reset, active low; asserted at once in both domains, released by rst_sync in each | |
| early, late | in | 1 each | async | lockwin's flags; through sync2 each | |
| addr | in | 3 | clk_ref | register address | |
| wdata | in | 8 | clk_ref | write data | |
| we | in | 1 | clk_ref | write enable: the write is taken at the rising clk_ref edge | |
| rdata | out | 8 | clk_ref | registered: the register that addr named at the previous rising edge | 0 |
| band | out | 3 | clk_ref flop | 0 fastest, 7 slowest | 4 |
| code | out | 4 | clk_ref flop | pump current I0 x 1.149^code | 8 |
| n | out | 5 | clk_ref flop | divide ratio 12..18; changes only while div_rstb = 0 | 16 |
| div_rstb | out | 1 | clk_ref flop | 0 holds the divider and the PFD in reset | 0 |
| cp_en | out | 1 | seq's flop AND NOT lor | 1 = pump on; drives cp's en pin, so lor stops the pump from clk_div (design review R3-5) | 0 |
| hold | out | 1 | seq's flop OR lor | 1 = both Gm windows shut, SW1 open (hold does not reach cp: the pump stops by cp_en) | 1 |
| preset | out | 1 | clk_ref flop | 1 = vint tied to vsel's level, vprop and vx to vref | 1 |
| vsel | out | 2 | clk_ref flop | 00 vmid, 01 vlo, 10 vhi | 00 |
| lock | out | 1 | seq's flop AND NOT lor | locked | 0 |
| lor | out | 1 | clk_div flop | reference lost; cleared only by the divider reset (or rst_n) | 0 |

hold, cp_en and lock are the only outputs that are not a flop: each combines seq's clk_ref
flop with lor_det's clk_div flop, so that a stopped reference shuts the loop, stops the pump
and clears lock from the clock that still runs (design review DR2, R3-5: seq's cp_en flop
alone stays 1 in LOCKED while clk_ref is stopped). For timing they are paths from both clocks
to the output, asynchronous to each other.

### Clock domains and crossings

clk_ref runs everything except div_cnt and the watcher half of lor_det, which run on clk_div.
The clk_div domain is reset, asynchronously, by rst_n AND div_rstb through its own rst_sync:
it needs no clk_div edge to clear, since clk_div stops while the divider is reset.

| crossing | from | to | synchroniser |
|---|---|---|---|
| early, late | analog | clk_ref | sync2 each |
| count window win (a flop level) | clk_ref | clk_div | sync2 in div_cnt: every count starts and stops on a clk_div edge |
| count ack (div_cnt's window, one edge later) | clk_div | clk_ref | sync2 |
| the 10-bit count | clk_div | clk_ref | sync_bus in meas, loaded only after ack was seen high and then low: the counter has then been still for at least a clk_div period plus the synchroniser delay (a four-phase handshake; no lowest clk_div frequency is assumed). No ack within 64 cycles: the count is 0 and EVENTS.cnt_tmo is set |
| f_ref / 4 toggle (8 ns levels) | clk_ref | clk_div | sync2 in lor_det |
| lor | clk_div | clk_ref | sync2 (seq, STATUS) |
| rst_n | pin | each domain | rst_sync |

### Sequence

seq's states, as read in STATUS.state. Every path back to BIAS resets the divider.

| state | code | outputs | leaves when |
|---|---|---|---|
| BIAS | 0 | div_rstb 0, preset 1, vsel 00, hold 1, cp_en 0; n loaded from N here | 64 cycles and the synchronised lor low: SEARCH (TRIM if band_ovr, CLOSE or OPEN if both overrides) |
| SEARCH | 1 | preset 1, vsel 00, hold 1, cp_en 0, band = trial | band_search done: TRIM (CLOSE or OPEN if code_ovr) |
| TRIM | 2 | preset 1, vsel 01, 10, then 00 for 32 cycles | bw_trim done: CLOSE (OPEN if open_loop) |
| CLOSE | 3 | preset 0, hold 0, cp_en 1 | lock: LOCKED; 4,096 cycles (16.4 us) without lock: BIAS (EVENTS.lock_tmo) |
| LOCKED | 4 | as CLOSE, lock 1 | 2 bad windows: BIAS (EVENTS.lock_lost; relock, L4) |
| OPEN | 5 | preset 1, vsel 00, hold 1, cp_en 0, divider running | open_loop cleared: CLOSE |

From any state a restart or a write of N goes to BIAS (DR8). From any state but BIAS the
synchronised lor goes to BIAS (EVENTS.lor_seen): the divider reset clears lor_det at once, and
BIAS waits for the synchronised flag to be low before it ends, so the acknowledge lands while
the divider is reset and cannot be lost or fire twice.

Counts (reference cycles; the handshake adds about 6 to 9 cycles to each count):

| step | settle | counted | notes |
|---|---|---|---|
| band search, 3 trials + 1 neighbour | 16 | 128 | count >= 128: the band runs at or above N x f_ref, keep the slower bit; then the other band of the pair (b*, b* + 1) is counted and the count nearer 128 wins, a tie to the slower band; b* = 7 kept ends without a fourth count |
| trim at vlo, then vhi | 32 | 256 each | D = count(vhi) - count(vlo), 0..255 saturated; code = number of TH[j] with D < TH[j]; D <= 0, a timed-out or saturated count: EVENTS.trim_err, D read as 0, code 15 |
| back to vmid | 32 | - | so the loop closes with vint leaving from vmid |
| lock windows | 0 | 32 each | good: count 31..33 and early, late low through it (watched every cycle, the gaps between windows included) |
| lor_det | - | - | 16 clk_div edges in a row with no change of the toggle set lor: 17 to 19 divided cycles after the last reference edge in the smoke test (reference stopped high and low, clk_div 100 ps and 3,990 ps behind clk_ref, +-20 ps jitter) |

In the smoke test (a behavioural stand-in for the ring that settles 400 ns after the close,
N = 16): BIAS 264 ns, search 2,440 ns, trim 2,504 ns, close to lock 804 ns, lock 6.0 us after
rst_n rose.

### Registers

Eight 8-bit registers. A refused write (a value out of range, a reserved bit set, a write to
a read-only register) keeps the old value and sets EVENTS.bus_err, hence STATUS.error (DR11).

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | 0 restart (write 1: start over with the divider reset; reads 0); 1 band_ovr; 2 code_ovr; 3 open_loop; 4 err_clr (write 1: clear EVENTS; reads 0); 7:5 reserved, a write with any of them set is refused | 0 |
| 1 | N | rw | divide ratio 12..18; a write of a value in range starts over with the divider reset (DR8), also when equal to the old value | 16 |
| 2 | BAND_OVR | rw | band used when band_ovr is set, 0..7 | 4 |
| 3 | CODE_OVR | rw | pump code used when code_ovr is set, 0..15 | 8 |
| 4 | STATUS | ro | 0 lock; 1 lor (synchronised); 2 error (OR of EVENTS 3:0); 5:3 seq state; 7:6 0 | |
| 5 | BAND_CODE | ro | 2:0 band on the output; 3 0; 7:4 code on the output | |
| 6 | TRIM_D | ro | D of the last trim, 0..255 (0 after a trim error) | 0 |
| 7 | EVENTS | ro | sticky until err_clr: 0 bus_err (refused write); 1 trim_err; 2 cnt_tmo (a count's handshake timed out); 3 lock_tmo (no lock within 4,096 cycles of the close); 4 lor_seen; 5 lock_lost; 7:6 0 | 0 |

band_ovr and code_ovr are taken while seq is in BIAS: set them with restart in the same write.
A set band_ovr skips the search and a set code_ovr the trim, and the override register then
drives the output directly, so a later write of it changes the output at once. open_loop is
read when the trim ends (the loop then stays open in OPEN) and while in OPEN (clearing it
closes the loop).
