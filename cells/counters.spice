* counters: program and swallow counters with look-ahead mc, clocked on the falling edge of pre

* Master-slave flip-flop of transmission gates, capturing on the fall of ck. While run=0
* pre is low and the master is shut, and the park gate copies the park input to q.
.subckt counters_dff d q ck ckb run runb park vdd vss
Nm_n   d ck m vss nmos_rvt l=21n nfin=1 $ master gate
Nm_p   d ckb m vdd pmos_rvt l=21n nfin=1 $ master gate
Nmi_p  mb m vdd vdd pmos_rvt l=21n nfin=1 $ minimum
Nmi_n  mb m vss vss nmos_rvt l=21n nfin=1 $ minimum
Ns_n   mb ckb s vss nmos_rvt l=21n nfin=1 $ slave gate
Ns_p   mb ck s vdd pmos_rvt l=21n nfin=1 $ slave gate
Nsi_p  q s vdd vdd pmos_rvt l=21n nfin=2 $ drives next-state logic
Nsi_n  q s vss vss nmos_rvt l=21n nfin=2 $ drives next-state logic
Npk_n  park runb m vss nmos_rvt l=21n nfin=1 $ static hold only
Npk_p  park run m vdd pmos_rvt l=21n nfin=1 $ static hold only
cw_m   m   vss {0.15f*wlf*cfac}
cw_mb  mb  vss {0.15f*wlf*cfac}
cw_s   s   vss {0.15f*wlf*cfac}
.ends counters_dff

.subckt counters_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=21n nfin=1 $ minimum
Nn y a vss vss nmos_rvt l=21n nfin=1 $ minimum
.ends counters_inv

* 2:1 mux of transmission gates, y = sel ? a1 : a0
.subckt counters_mux sel selb a1 a0 y vdd vss
N1n a1 sel y vss nmos_rvt l=21n nfin=1 $ minimum
N1p a1 selb y vdd pmos_rvt l=21n nfin=1 $ minimum
N0n a0 selb y vss nmos_rvt l=21n nfin=1 $ minimum
N0p a0 sel y vdd pmos_rvt l=21n nfin=1 $ minimum
.ends counters_mux

.subckt counters_nor2 a b y vdd vss
Npa u a vdd vdd pmos_rvt l=21n nfin=2 $ two-stack
Npb y b u vdd pmos_rvt l=21n nfin=2 $ two-stack
Nna y a vss vss nmos_rvt l=21n nfin=1 $ minimum
Nnb y b vss vss nmos_rvt l=21n nfin=1 $ minimum
cw_u u vss {0.15f*wlf*cfac}
.ends counters_nor2

.subckt counters pre p0 p1 p2 p3 s0 s1 run mc tc vdd vss

* clock phases
* ckb takes its inversion after an always-on transmission gate, so it matches the
* two-inverter delay of ck and the master and slave gates never conduct together.
Xpreb  pre preb vdd vss counters_inv
Nck_p  ck preb vdd vdd pmos_rvt l=21n nfin=3 $ 14 gates
Nck_n  ck preb vss vss nmos_rvt l=21n nfin=3 $ 14 gates
Npt_n  pre vdd pt vss nmos_rvt l=21n nfin=2 $ always on, stands for an inverter delay
Npt_p  pre vss pt vdd pmos_rvt l=21n nfin=2 $ always on, stands for an inverter delay
Nckb_p ckb pt vdd vdd pmos_rvt l=21n nfin=3 $ 14 gates
Nckb_n ckb pt vss vss nmos_rvt l=21n nfin=3 $ 14 gates

* load select
Xloadb tc loadb vdd vss counters_inv

* park
* run=0 holds every flop in the state that follows a load edge: the count at P, tc low,
* mc and two as the load sets them. Release then starts a divided period of exactly N.
Xrunb  run runb vdd vss counters_inv

* program counter bit 0
Xc0b  q0 c0b vdd vss counters_inv
Xd0   tc loadb p0 c0b d0 vdd vss counters_mux
Xf0   d0 q0 ck ckb run runb p0 vdd vss counters_dff

* program counter bit 1, toggles when q0=0
Xc1b  q1 c1b vdd vss counters_inv
Xt1   q0 c0b q1 c1b n1 vdd vss counters_mux
Xd1   tc loadb p1 n1 d1 vdd vss counters_mux
Xf1   d1 q1 ck ckb run runb p1 vdd vss counters_dff

* program counter bit 2, toggles when q1=q0=0
Xb2   q0 q1 b2 vdd vss counters_nor2
Xb2b  b2 b2b vdd vss counters_inv
Xc2b  q2 c2b vdd vss counters_inv
Xt2   b2 b2b c2b q2 n2 vdd vss counters_mux
Xd2   tc loadb p2 n2 d2 vdd vss counters_mux
Xf2   d2 q2 ck ckb run runb p2 vdd vss counters_dff

* program counter bit 3, toggles when q2=q1=q0=0
Xb3   b2b q2 b3 vdd vss counters_nor2
Xb3b  b3 b3b vdd vss counters_inv
Xc3b  q3 c3b vdd vss counters_inv
Xt3   b3 b3b c3b q3 n3 vdd vss counters_mux
Xd3   tc loadb p3 n3 d3 vdd vss counters_mux
Xf3   d3 q3 ck ckb run runb p3 vdd vss counters_dff

* terminal count, registered: tc rises once the count is 1
Ntd_p3 v1 q3 vdd vdd pmos_rvt l=21n nfin=2 $ four-stack, 400 ps to settle
Ntd_p2 v2 q2 v1 vdd pmos_rvt l=21n nfin=2 $ four-stack
Ntd_p1 v3 c1b v2 vdd pmos_rvt l=21n nfin=2 $ four-stack
Ntd_p0 dtc q0 v3 vdd pmos_rvt l=21n nfin=2 $ four-stack
Ntd_n3 dtc q3 vss vss nmos_rvt l=21n nfin=1 $ minimum
Ntd_n2 dtc q2 vss vss nmos_rvt l=21n nfin=1 $ minimum
Ntd_n1 dtc c1b vss vss nmos_rvt l=21n nfin=1 $ minimum
Ntd_n0 dtc q0 vss vss nmos_rvt l=21n nfin=1 $ minimum
Xftc  dtc tc ck ckb run runb vss vdd vss counters_dff

* swallow counter: mc = S >= 1 at load, then the S >= 2 flag shifts in
Xsn   s0 s1 snor vdd vss counters_nor2
Xsor  snor sany vdd vss counters_inv
Xdmc  tc loadb sany two dmc vdd vss counters_mux
Xfmc  dmc mc ck ckb run runb sany vdd vss counters_dff
Ntw_n s1 tc dtwo vss nmos_rvt l=21n nfin=1 $ minimum
Ntw_p s1 loadb dtwo vdd pmos_rvt l=21n nfin=1 $ minimum
Ntw_z dtwo loadb vss vss nmos_rvt l=21n nfin=1 $ clears the flag after load
Xftwo dtwo two ck ckb run runb s1 vdd vss counters_dff

* wire loads
cw_pre   pre   vss {0.15f*wlf*cfac}
cw_p0    p0    vss {0.15f*wlf*cfac}
cw_p1    p1    vss {0.15f*wlf*cfac}
cw_p2    p2    vss {0.15f*wlf*cfac}
cw_p3    p3    vss {0.15f*wlf*cfac}
cw_s0    s0    vss {0.15f*wlf*cfac}
cw_s1    s1    vss {0.15f*wlf*cfac}
cw_run   run   vss {0.45f*wlf*cfac} $ reaches all seven flip-flops
cw_runb  runb  vss {0.45f*wlf*cfac} $ reaches all seven flip-flops
cw_mc    mc    vss {0.3f*wlf*cfac} $ runs to the prescaler
cw_tc    tc    vss {0.45f*wlf*cfac} $ six mux selects and the retime
cw_preb  preb  vss {0.15f*wlf*cfac}
cw_pt    pt    vss {0.15f*wlf*cfac}
cw_ck    ck    vss {0.45f*wlf*cfac} $ reaches all seven flip-flops
cw_ckb   ckb   vss {0.45f*wlf*cfac} $ reaches all seven flip-flops
cw_loadb loadb vss {0.3f*wlf*cfac} $ six mux selects
cw_q0    q0    vss {0.15f*wlf*cfac}
cw_q1    q1    vss {0.15f*wlf*cfac}
cw_q2    q2    vss {0.15f*wlf*cfac}
cw_q3    q3    vss {0.15f*wlf*cfac}
cw_c0b   c0b   vss {0.15f*wlf*cfac}
cw_c1b   c1b   vss {0.15f*wlf*cfac}
cw_c2b   c2b   vss {0.15f*wlf*cfac}
cw_c3b   c3b   vss {0.15f*wlf*cfac}
cw_b2    b2    vss {0.15f*wlf*cfac}
cw_b2b   b2b   vss {0.15f*wlf*cfac}
cw_b3    b3    vss {0.15f*wlf*cfac}
cw_b3b   b3b   vss {0.15f*wlf*cfac}
cw_n1    n1    vss {0.15f*wlf*cfac}
cw_n2    n2    vss {0.15f*wlf*cfac}
cw_n3    n3    vss {0.15f*wlf*cfac}
cw_d0    d0    vss {0.15f*wlf*cfac}
cw_d1    d1    vss {0.15f*wlf*cfac}
cw_d2    d2    vss {0.15f*wlf*cfac}
cw_d3    d3    vss {0.15f*wlf*cfac}
cw_v1    v1    vss {0.15f*wlf*cfac}
cw_v2    v2    vss {0.15f*wlf*cfac}
cw_v3    v3    vss {0.15f*wlf*cfac}
cw_dtc   dtc   vss {0.15f*wlf*cfac}
cw_snor  snor  vss {0.15f*wlf*cfac}
cw_sany  sany  vss {0.15f*wlf*cfac}
cw_dmc   dmc   vss {0.15f*wlf*cfac}
cw_two   two   vss {0.15f*wlf*cfac}
cw_dtwo  dtwo  vss {0.15f*wlf*cfac}

.ends counters
