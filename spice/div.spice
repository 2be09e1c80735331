* div: TSPC divide-by-N, N = 12..18, for the Inskew ring PLL.
*
* Ports (after vdd vss):
*   ck          ring clock, ph1 through the quad leaf's divider buffer
*   n0..n4      N = n4..n0 binary, 12..18; static while rstb = 1 (ctrl resets the divider on
*               every N write, design review DR8). In 12..18, n2 = n3 = ~n4: n2 is not used
*               inside (a port for the contract only)
*   rstb        0 holds the divider reset with fb low
*   fb          divided clock to the PFD: rises once every N ck periods, retimed on ck
*
* Topology: pulse swallow, N = 2 P + S.
*   - A 2/3 prescaler at the full ck rate: two TSPC flip-flops, A' = ~A & ~(B & mc), B' = A.
*     The NOR/AND logic sits in flip-flop A's first stage, so the only full-rate loop is one
*     flip-flop; it divides by 3 in a cycle where mc = 1 when it is sampled (two ck periods
*     after A rises), else by 2.
*   - A Johnson counter on A (at most ck/2): 4 TSPC flip-flops q0..q3, mod 8 (P = 8) when
*     n4 = 1 and mod 6 (P = 6, feedback from q2) when n4 = 0. In the range 12..18, n3 = ~n4,
*     so n3 serves as the mux's inverted select with no inverter.
*   - Swallow S = 2 n1 + n0 prescaler cycles per output cycle, decoded from states common to
*     both moduli: mc = n0 (q1 & ~q2) + n1 (~q0 & q2), one and two states. So
*     N = 12 + 2 n1 + n0 for n4 = 0 (12..15) and 16 + 2 n1 + n0 for n4 = 1 (16..18).
*   - fb = ~q0 retimed by a TSPC flip-flop on ck and an output inverter: one rising edge a
*     counter cycle, a fixed delay after a ck edge. q0 changes at the same delay after the
*     same ck edge in every counter cycle, so the fb period is exactly N ck periods whichever
*     ck edge the retime flop takes it on.
*   - Reset: rstb = 0 forces q0 = 1 (a pull-up on its first stage, an nmos that opens its
*     pull-down); with A still running the ones shift through q1..q3 within four prescaler
*     cycles, so the counter sits in the valid state 1111 and fb = ~q0 is low. The prescaler
*     is left running (all its states reach its cycle). Release is asynchronous to ck; it can
*     only move the first fb edge by one prescaler cycle, never leave the Johnson cycle.
*
* Sizes: ASAP7 LVT, l = 20 nm. The prescaler loop (flip-flop A, inverter A) and the fb
* output 2 fins; flip-flop B (one ck period of slack), the counter and the decode (at most
* ck/2, two ck periods to settle mc) 1 fin. 95 devices. Device names start with N (BSIM-CMG).
* Every internal net carries {0.15f*wire} to vss.

.subckt div vdd vss ck n0 n1 n2 n3 n4 rstb fb

* ---- prescaler flip-flop A (clock ck): ab' = a + b mc = ~(ab (bb + mcb)) -----------------
NpA1 a_pu  ab   vdd   vdd pmos_lvt l=20n nfin=2   $ the A self-loop (divide by 2) path: 2 fins
NpA2 a_pm  bb   vdd   vdd pmos_lvt l=20n nfin=2   $ B and mc branch, series pair: 2 fins
NpA3 a_pu  mcb  a_pm  vdd pmos_lvt l=20n nfin=2   $ series with NpA2
NpA4 a_n1  ck   a_pu  vdd pmos_lvt l=20n nfin=2   $ clock pmos of the first (p-latch) stage
NnA1 a_n1  ab   a_pd  vss nmos_lvt l=20n nfin=2   $ pull-down: ab and (bb or mcb)
NnA2 a_pd  bb   vss   vss nmos_lvt l=20n nfin=2   $
NnA3 a_pd  mcb  vss   vss nmos_lvt l=20n nfin=2   $
NpA5 a_n2  ck   vdd   vdd pmos_lvt l=20n nfin=2   $ precharge of the second stage
NnA4 a_n2  a_n1 a_s2  vss nmos_lvt l=20n nfin=2   $ evaluate: fast discharge keeps the ab glitch small
NnA5 a_s2  ck   vss   vss nmos_lvt l=20n nfin=2   $
NpA6 ab    a_n2 vdd   vdd pmos_lvt l=20n nfin=2   $ third stage (n-latch), drives NpA1 and the inverter
NnA6 ab    a_n2 a_s3  vss nmos_lvt l=20n nfin=1   $ 1 fin: weaker than stage 2, so ab dips little
NnA7 a_s3  ck   vss   vss nmos_lvt l=20n nfin=1   $ at a ck edge where it stays high
* inverter: a = ~ab, clocks the counter and feeds flip-flop B
NpA7 a     ab   vdd   vdd pmos_lvt l=20n nfin=2   $ drives 4 counter clocks and flop B: 2 fins
NnA8 a     ab   vss   vss nmos_lvt l=20n nfin=2   $

* ---- prescaler flip-flop B (clock ck): bb' = ~a ------------------------------------------
NpB1 b_pu  a    vdd   vdd pmos_lvt l=20n nfin=1   $ one full ck period of slack: 1 fin
NpB2 b_n1  ck   b_pu  vdd pmos_lvt l=20n nfin=1   $
NnB1 b_n1  a    vss   vss nmos_lvt l=20n nfin=1   $
NpB3 b_n2  ck   vdd   vdd pmos_lvt l=20n nfin=1   $
NnB2 b_n2  b_n1 b_s2  vss nmos_lvt l=20n nfin=1   $
NnB3 b_s2  ck   vss   vss nmos_lvt l=20n nfin=1   $
NpB4 bb    b_n2 vdd   vdd pmos_lvt l=20n nfin=1   $
NnB4 bb    b_n2 b_s3  vss nmos_lvt l=20n nfin=1   $
NnB5 b_s3  ck   vss   vss nmos_lvt l=20n nfin=1   $

* ---- counter flip-flop 0 (clock a): q0' = ~(rstb (n4 q3 + n3 q2)), reset to 1 -----------
NpC1 c0_u1 n4   vdd   vdd pmos_lvt l=20n nfin=1   $ mux pull-up: (n4 | q3) & (n3 | q2)
NpC2 c0_u1 q3   vdd   vdd pmos_lvt l=20n nfin=1   $ at most ck/2: 1 fin throughout the counter
NpC3 c0_u2 n3   c0_u1 vdd pmos_lvt l=20n nfin=1   $
NpC4 c0_u2 q2   c0_u1 vdd pmos_lvt l=20n nfin=1   $
NpC5 c0_n1 a    c0_u2 vdd pmos_lvt l=20n nfin=1   $ clock pmos
NpC6 c0_n1 rstb vdd   vdd pmos_lvt l=20n nfin=1   $ reset: holds c0_n1 high, so q0 = 1
NnC1 c0_n1 rstb c0_d1 vss nmos_lvt l=20n nfin=1   $ reset: opens the pull-down
NnC2 c0_d1 n4   c0_d2 vss nmos_lvt l=20n nfin=1   $ mod 8: feedback from q3
NnC3 c0_d2 q3   vss   vss nmos_lvt l=20n nfin=1   $
NnC4 c0_d1 n3   c0_d3 vss nmos_lvt l=20n nfin=1   $ mod 6: feedback from q2 (n3 = ~n4 in range)
NnC5 c0_d3 q2   vss   vss nmos_lvt l=20n nfin=1   $
NpC7 c0_n2 a    vdd   vdd pmos_lvt l=20n nfin=1   $
NnC6 c0_n2 c0_n1 c0_s2 vss nmos_lvt l=20n nfin=1  $
NnC7 c0_s2 a    vss   vss nmos_lvt l=20n nfin=1   $
NpC8 q0    c0_n2 vdd  vdd pmos_lvt l=20n nfin=1   $
NnC8 q0    c0_n2 c0_s3 vss nmos_lvt l=20n nfin=1  $
NnC9 c0_s3 a    vss   vss nmos_lvt l=20n nfin=1   $
NpC9 q0b   q0   vdd   vdd pmos_lvt l=20n nfin=1   $ q0b for flop 1, the decode and the retime
NnC10 q0b  q0   vss   vss nmos_lvt l=20n nfin=1   $

* ---- counter flip-flop 1 (clock a): q1' = q0 ---------------------------------------------
NpD1 c1_u  q0b  vdd   vdd pmos_lvt l=20n nfin=1   $
NpD2 c1_n1 a    c1_u  vdd pmos_lvt l=20n nfin=1   $
NnD1 c1_n1 q0b  vss   vss nmos_lvt l=20n nfin=1   $
NpD3 c1_n2 a    vdd   vdd pmos_lvt l=20n nfin=1   $
NnD2 c1_n2 c1_n1 c1_s2 vss nmos_lvt l=20n nfin=1  $
NnD3 c1_s2 a    vss   vss nmos_lvt l=20n nfin=1   $
NpD4 q1    c1_n2 vdd  vdd pmos_lvt l=20n nfin=1   $
NnD4 q1    c1_n2 c1_s3 vss nmos_lvt l=20n nfin=1  $
NnD5 c1_s3 a    vss   vss nmos_lvt l=20n nfin=1   $

* ---- counter flip-flop 2 (clock a): q2b' = ~q1 ------------------------------------------
NpE1 c2_u  q1   vdd   vdd pmos_lvt l=20n nfin=1   $
NpE2 c2_n1 a    c2_u  vdd pmos_lvt l=20n nfin=1   $
NnE1 c2_n1 q1   vss   vss nmos_lvt l=20n nfin=1   $
NpE3 c2_n2 a    vdd   vdd pmos_lvt l=20n nfin=1   $
NnE2 c2_n2 c2_n1 c2_s2 vss nmos_lvt l=20n nfin=1  $
NnE3 c2_s2 a    vss   vss nmos_lvt l=20n nfin=1   $
NpE4 q2b   c2_n2 vdd  vdd pmos_lvt l=20n nfin=1   $
NnE4 q2b   c2_n2 c2_s3 vss nmos_lvt l=20n nfin=1  $
NnE5 c2_s3 a    vss   vss nmos_lvt l=20n nfin=1   $
NpE5 q2    q2b  vdd   vdd pmos_lvt l=20n nfin=1   $ q2 for the mod-6 feedback and the decode
NnE6 q2    q2b  vss   vss nmos_lvt l=20n nfin=1   $

* ---- counter flip-flop 3 (clock a): q3' = q2 ---------------------------------------------
NpF1 c3_u  q2b  vdd   vdd pmos_lvt l=20n nfin=1   $
NpF2 c3_n1 a    c3_u  vdd pmos_lvt l=20n nfin=1   $
NnF1 c3_n1 q2b  vss   vss nmos_lvt l=20n nfin=1   $
NpF3 c3_n2 a    vdd   vdd pmos_lvt l=20n nfin=1   $
NnF2 c3_n2 c3_n1 c3_s2 vss nmos_lvt l=20n nfin=1  $
NnF3 c3_s2 a    vss   vss nmos_lvt l=20n nfin=1   $
NpF4 q3    c3_n2 vdd  vdd pmos_lvt l=20n nfin=1   $
NnF4 q3    c3_n2 c3_s3 vss nmos_lvt l=20n nfin=1  $
NnF5 c3_s3 a    vss   vss nmos_lvt l=20n nfin=1   $

* ---- swallow decode: mcb = ~(n0 q1 q2b + n1 q0b q2) -------------------------------------
NpG1 g_u   n0   vdd   vdd pmos_lvt l=20n nfin=1   $ two ck periods to settle: 1 fin
NpG2 g_u   q1   vdd   vdd pmos_lvt l=20n nfin=1   $
NpG3 g_u   q2b  vdd   vdd pmos_lvt l=20n nfin=1   $
NpG4 mcb   n1   g_u   vdd pmos_lvt l=20n nfin=1   $
NpG5 mcb   q0b  g_u   vdd pmos_lvt l=20n nfin=1   $
NpG6 mcb   q2   g_u   vdd pmos_lvt l=20n nfin=1   $
NnG1 mcb   q1   g_d1  vss nmos_lvt l=20n nfin=1   $ one state: q1 & ~q2
NnG2 g_d1  q2b  g_d2  vss nmos_lvt l=20n nfin=1   $
NnG3 g_d2  n0   vss   vss nmos_lvt l=20n nfin=1   $
NnG4 mcb   q0b  g_d3  vss nmos_lvt l=20n nfin=1   $ two states: ~q0 & q2
NnG5 g_d3  q2   g_d4  vss nmos_lvt l=20n nfin=1   $
NnG6 g_d4  n1   vss   vss nmos_lvt l=20n nfin=1   $

* ---- retime flip-flop R (clock ck): rq' = q0, fb = ~rq ----------------------------------
NpR1 r_pu  q0b  vdd   vdd pmos_lvt l=20n nfin=1   $ half a ck period of setup slack: 1 fin
NpR2 r_n1  ck   r_pu  vdd pmos_lvt l=20n nfin=1   $
NnR1 r_n1  q0b  vss   vss nmos_lvt l=20n nfin=1   $
NpR3 r_n2  ck   vdd   vdd pmos_lvt l=20n nfin=2   $ 2 fins from here: the fb edge delay
NnR2 r_n2  r_n1 r_s2  vss nmos_lvt l=20n nfin=2   $ from ck sets the divider's jitter share
NnR3 r_s2  ck   vss   vss nmos_lvt l=20n nfin=2   $
NpR4 rq    r_n2 vdd   vdd pmos_lvt l=20n nfin=2   $
NnR4 rq    r_n2 r_s3  vss nmos_lvt l=20n nfin=1   $ 1 fin: small dip where rq stays high
NnR5 r_s3  ck   vss   vss nmos_lvt l=20n nfin=1   $
NpR5 fb    rq   vdd   vdd pmos_lvt l=20n nfin=2   $ output inverter: drives the PFD's fb input
NnR6 fb    rq   vss   vss nmos_lvt l=20n nfin=2   $ and 1 fF of wire between blocks

* ---- wire load on every internal net -----------------------------------------------------
Cw_a_pu  a_pu  vss {0.15f*wire}
Cw_a_pm  a_pm  vss {0.15f*wire}
Cw_a_n1  a_n1  vss {0.15f*wire}
Cw_a_pd  a_pd  vss {0.15f*wire}
Cw_a_n2  a_n2  vss {0.15f*wire}
Cw_a_s2  a_s2  vss {0.15f*wire}
Cw_ab    ab    vss {0.15f*wire}
Cw_a_s3  a_s3  vss {0.15f*wire}
Cw_a     a     vss {0.15f*wire}
Cw_b_pu  b_pu  vss {0.15f*wire}
Cw_b_n1  b_n1  vss {0.15f*wire}
Cw_b_n2  b_n2  vss {0.15f*wire}
Cw_b_s2  b_s2  vss {0.15f*wire}
Cw_bb    bb    vss {0.15f*wire}
Cw_b_s3  b_s3  vss {0.15f*wire}
Cw_c0_u1 c0_u1 vss {0.15f*wire}
Cw_c0_u2 c0_u2 vss {0.15f*wire}
Cw_c0_n1 c0_n1 vss {0.15f*wire}
Cw_c0_d1 c0_d1 vss {0.15f*wire}
Cw_c0_d2 c0_d2 vss {0.15f*wire}
Cw_c0_d3 c0_d3 vss {0.15f*wire}
Cw_c0_n2 c0_n2 vss {0.15f*wire}
Cw_c0_s2 c0_s2 vss {0.15f*wire}
Cw_q0    q0    vss {0.15f*wire}
Cw_c0_s3 c0_s3 vss {0.15f*wire}
Cw_q0b   q0b   vss {0.15f*wire}
Cw_c1_u  c1_u  vss {0.15f*wire}
Cw_c1_n1 c1_n1 vss {0.15f*wire}
Cw_c1_n2 c1_n2 vss {0.15f*wire}
Cw_c1_s2 c1_s2 vss {0.15f*wire}
Cw_q1    q1    vss {0.15f*wire}
Cw_c1_s3 c1_s3 vss {0.15f*wire}
Cw_c2_u  c2_u  vss {0.15f*wire}
Cw_c2_n1 c2_n1 vss {0.15f*wire}
Cw_c2_n2 c2_n2 vss {0.15f*wire}
Cw_c2_s2 c2_s2 vss {0.15f*wire}
Cw_q2b   q2b   vss {0.15f*wire}
Cw_c2_s3 c2_s3 vss {0.15f*wire}
Cw_q2    q2    vss {0.15f*wire}
Cw_c3_u  c3_u  vss {0.15f*wire}
Cw_c3_n1 c3_n1 vss {0.15f*wire}
Cw_c3_n2 c3_n2 vss {0.15f*wire}
Cw_c3_s2 c3_s2 vss {0.15f*wire}
Cw_q3    q3    vss {0.15f*wire}
Cw_c3_s3 c3_s3 vss {0.15f*wire}
Cw_g_u   g_u   vss {0.15f*wire}
Cw_g_d1  g_d1  vss {0.15f*wire}
Cw_g_d2  g_d2  vss {0.15f*wire}
Cw_g_d3  g_d3  vss {0.15f*wire}
Cw_g_d4  g_d4  vss {0.15f*wire}
Cw_mcb   mcb   vss {0.15f*wire}
Cw_r_pu  r_pu  vss {0.15f*wire}
Cw_r_n1  r_n1  vss {0.15f*wire}
Cw_r_n2  r_n2  vss {0.15f*wire}
Cw_r_s2  r_s2  vss {0.15f*wire}
Cw_rq    rq    vss {0.15f*wire}
Cw_r_s3  r_s3  vss {0.15f*wire}
.ends div
