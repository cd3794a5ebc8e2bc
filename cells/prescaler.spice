* prescaler: E-TSPC divide-by-3/4, parked by run

.subckt prescaler clk mc run out vdd vss

* clock gate
* gate may only rise while clk is low, and run low clears it at once. With pol = 0 the
* tap rests high, so a plain clk AND run would let run's own rise clock the flip-flops.
* Here the first ck rise after run rises is always a DCO rising edge.
Ncl_p   clkn clk vdd vdd pmos_rvt l=21n nfin=1 $ light extra load on the tap
Ncl_n   clkn clk vss vss nmos_rvt l=21n nfin=1 $ light extra load on the tap
Ngt_pr  gaten run vdd vdd pmos_rvt l=21n nfin=2 $ clears the gate within one stage
Ngt_pc  gu clkn vdd vdd pmos_rvt l=21n nfin=2 $ two-stack, holds gaten while clk is high
Ngt_pg  gaten gate gu vdd pmos_rvt l=21n nfin=2 $ two-stack, holds gaten while clk is high
Ngt_nr  gaten run gd vss nmos_rvt l=21n nfin=2 $ series with the clkn or gate pair
Ngt_nc  gd clkn vss vss nmos_rvt l=21n nfin=1 $ opens the gate in the clock's low half
Ngt_ng  gd gate vss vss nmos_rvt l=21n nfin=1 $ holds the gate open while clk is high
Ngi_p   gate gaten vdd vdd pmos_rvt l=21n nfin=2 $ NAND input, two park devices, feedback
Ngi_n   gate gaten vss vss nmos_rvt l=21n nfin=2 $ NAND input, two park devices, feedback
Nng_pc  ckb clk vdd vdd pmos_rvt l=21n nfin=3 $ drives the ck inverter
Nng_pr  ckb gate vdd vdd pmos_rvt l=21n nfin=3 $ matches the clk device
Nng_nc  ckb clk ng1 vss nmos_rvt l=21n nfin=3 $ two-stack, sized up
Nng_nr  ng1 gate vss vss nmos_rvt l=21n nfin=3 $ two-stack, sized up
Nck_p   ck ckb vdd vdd pmos_rvt l=21n nfin=4 $ eight clocked gates, longer net
Nck_n   ck ckb vss vss nmos_rvt l=21n nfin=4 $ eight clocked gates, longer net

* While the gate is shut, ck is low and the park devices hold a high and b low, the
* state that follows a load edge of the counters. Every node is then driven.

* flip-flop a, stage 1 with the mode gate: x1 = not(b and (a or mc))
* State (a, b) runs 10, 11, 01 and then 10 (mc=0) or 00, 10 (mc=1). mc only matters in 01.
Na1_pb  u1 b vdd vdd pmos_rvt l=21n nfin=3 $ series with ck device
Na1_pa  u2 a vdd vdd pmos_rvt l=21n nfin=3 $ three-stack path
Na1_pm  u1 mc u2 vdd pmos_rvt l=21n nfin=3 $ three-stack path
Na1_pk  x1 ck u1 vdd pmos_rvt l=21n nfin=3 $ series with logic
Na1_nb  x1 b d1 vss nmos_rvt l=21n nfin=2 $ two-stack
Na1_na  d1 a vss vss nmos_rvt l=21n nfin=2 $ two-stack
Na1_nm  d1 mc vss vss nmos_rvt l=21n nfin=2 $ two-stack

* flip-flop a, stage 2 (precharged while ck is low)
Na2_p   y1 ck vdd vdd pmos_rvt l=21n nfin=2 $ precharge, half a cycle to act
Na2_nx  y1 x1 e1 vss nmos_rvt l=21n nfin=3 $ evaluate path is critical
Na2_nk  e1 ck vss vss nmos_rvt l=21n nfin=3 $ evaluate path is critical

* flip-flop a, stage 3
Na3_p   a y1 vdd vdd pmos_rvt l=21n nfin=3 $ drives stage 1 gates and out inverter
Na3_nk  a ck f1 vss nmos_rvt l=21n nfin=3 $ two-stack
Na3_ny  f1 y1 vss vss nmos_rvt l=21n nfin=3 $ two-stack
Na_park a gate vdd vdd pmos_rvt l=21n nfin=1 $ static hold only

* output inverter, also the b flip-flop's input
Nout_p  out a vdd vdd pmos_rvt l=21n nfin=4 $ counters, retime and stage 1 of b
Nout_n  out a vss vss nmos_rvt l=21n nfin=4 $ counters, retime and stage 1 of b

* flip-flop b: b+ = a
Nb1_pd  u3 out vdd vdd pmos_rvt l=21n nfin=3 $ two-stack
Nb1_pk  x2 ck u3 vdd pmos_rvt l=21n nfin=3 $ two-stack
Nb1_n   x2 out vss vss nmos_rvt l=21n nfin=2 $ single device
Nb2_p   y2 ck vdd vdd pmos_rvt l=21n nfin=2 $ precharge
Nb2_nx  y2 x2 e2 vss nmos_rvt l=21n nfin=3 $ evaluate path
Nb2_nk  e2 ck vss vss nmos_rvt l=21n nfin=3 $ evaluate path
Nb3_p   b y2 vdd vdd pmos_rvt l=21n nfin=3 $ drives stage 1 of a
Nb3_nk  b ck f2 vss nmos_rvt l=21n nfin=3 $ two-stack
Nb3_ny  f2 y2 vss vss nmos_rvt l=21n nfin=3 $ two-stack
Nb_park b gaten vss vss nmos_rvt l=21n nfin=1 $ static hold only

* wire loads
cw_clk  clk  vss {0.15f*wlf*cfac}
cw_mc   mc   vss {0.15f*wlf*cfac}
cw_run  run  vss {0.15f*wlf*cfac}
cw_out  out  vss {0.3f*wlf*cfac} $ runs to the counters and retime
cw_clkn clkn vss {0.15f*wlf*cfac}
cw_gaten gaten vss {0.15f*wlf*cfac}
cw_gu   gu   vss {0.15f*wlf*cfac}
cw_gd   gd   vss {0.15f*wlf*cfac}
cw_gate gate vss {0.15f*wlf*cfac}
cw_ckb  ckb  vss {0.15f*wlf*cfac}
cw_ng1  ng1  vss {0.15f*wlf*cfac}
cw_ck   ck   vss {0.3f*wlf*cfac} $ spans both flip-flops
cw_u1   u1   vss {0.15f*wlf*cfac}
cw_u2   u2   vss {0.15f*wlf*cfac}
cw_x1   x1   vss {0.15f*wlf*cfac}
cw_d1   d1   vss {0.15f*wlf*cfac}
cw_y1   y1   vss {0.15f*wlf*cfac}
cw_e1   e1   vss {0.15f*wlf*cfac}
cw_a    a    vss {0.15f*wlf*cfac}
cw_f1   f1   vss {0.15f*wlf*cfac}
cw_u3   u3   vss {0.15f*wlf*cfac}
cw_x2   x2   vss {0.15f*wlf*cfac}
cw_y2   y2   vss {0.15f*wlf*cfac}
cw_e2   e2   vss {0.15f*wlf*cfac}
cw_b    b    vss {0.15f*wlf*cfac}
cw_f2   f2   vss {0.15f*wlf*cfac}

.ends prescaler
