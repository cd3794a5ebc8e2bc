* Bang-bang phase detector: StrongARM flip-flop sampling fb at the reference rise
.subckt bbpd clk d early vdd vss

* true and complement of d
* The decision lands several ps after clk crosses vdd/2, and the input gate with the
* weaker driver loses to kickback. The first inverter delays d by that lag, the true
* input is driven hard, and the complement passes a long-L transmission gate. The sizes
* of Npd/Nnd and the gate length were tuned for an offset within 1 ps at all corners.
Npd db d vdd vdd pmos_rvt l=20n nfin=1 $ minimum: its delay centres the offset
Nnd db d vss vss nmos_rvt l=20n nfin=1 $ minimum: its delay centres the offset
Npinv dd db vdd vdd pmos_rvt l=20n nfin=4 $ true input, strong against kickback
Nninv dd db vss vss nmos_rvt l=20n nfin=4 $ true input, strong against kickback
Ntgn dn vdd db vss nmos_rvt l=40n nfin=1 $ 2x L: slower complement edge centres the offset
Ntgp dn vss db vdd pmos_rvt l=40n nfin=1 $ 2x L: slower complement edge centres the offset

* sense amplifier
Ntail tail clk vss vss nmos_rvt l=20n nfin=4 $ strong tail for a short aperture
Nin1 x1 dd tail vss nmos_rvt l=20n nfin=4 $ input pair: wide for low offset
Nin2 x2 dn tail vss nmos_rvt l=20n nfin=4 $ input pair: wide for low offset
Nlat1 outa outb x1 vss nmos_rvt l=20n nfin=2 $ regeneration
Nlat2 outb outa x2 vss nmos_rvt l=20n nfin=2 $ regeneration
Nreg1 outa outb tail vss nmos_rvt l=20n nfin=1 $ finishes the decision if d moves and cuts off its input device
Nreg2 outb outa tail vss nmos_rvt l=20n nfin=1 $ finishes the decision if d moves and cuts off its input device
Nplat1 outa outb vdd vdd pmos_rvt l=20n nfin=2 $ regeneration
Nplat2 outb outa vdd vdd pmos_rvt l=20n nfin=2 $ regeneration
Npre1 outa clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has 2 ns
Npre2 outb clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has 2 ns
Npre3 x1 clk vdd vdd pmos_rvt l=20n nfin=1 $ clears memory of the last decision
Npre4 x2 clk vdd vdd pmos_rvt l=20n nfin=1 $ clears memory of the last decision

* output inverters
* They give outa and outb the same load every cycle, whatever early holds.
Nbap sa outa vdd vdd pmos_rvt l=20n nfin=1 $ light load on the sense node
Nban sa outa vss vss nmos_rvt l=20n nfin=1 $ light load on the sense node
Nbbp sb outb vdd vdd pmos_rvt l=20n nfin=1 $ light load on the sense node
Nbbn sb outb vss vss nmos_rvt l=20n nfin=1 $ light load on the sense node

* NOR SR latch, sa high sets early
Nsp1 sp1 sb vdd vdd pmos_rvt l=20n nfin=2 $ stack of two, drives the logic's input
Nsp2 early hold sp1 vdd pmos_rvt l=20n nfin=2 $ stack of two, drives the logic's input
Nsn1 early sb vss vss nmos_rvt l=20n nfin=1 $ reset side
Nsn2 early hold vss vss nmos_rvt l=20n nfin=1 $ hold side
Nrp1 rp1 sa vdd vdd pmos_rvt l=20n nfin=2 $ stack of two
Nrp2 hold early rp1 vdd pmos_rvt l=20n nfin=2 $ stack of two
Nrn1 hold sa vss vss nmos_rvt l=20n nfin=1 $ set side
Nrn2 hold early vss vss nmos_rvt l=20n nfin=1 $ hold side

cw_dn dn vss {0.15f*wlf*cfac}
cw_db db vss {0.15f*wlf*cfac}
cw_dd dd vss {0.15f*wlf*cfac}
cw_tail tail vss {0.15f*wlf*cfac}
cw_x1 x1 vss {0.15f*wlf*cfac}
cw_x2 x2 vss {0.15f*wlf*cfac}
cw_outa outa vss {0.15f*wlf*cfac}
cw_outb outb vss {0.15f*wlf*cfac}
cw_hold hold vss {0.15f*wlf*cfac}
cw_sa sa vss {0.15f*wlf*cfac}
cw_sb sb vss {0.15f*wlf*cfac}
cw_sp1 sp1 vss {0.15f*wlf*cfac}
cw_rp1 rp1 vss {0.15f*wlf*cfac}
.ends bbpd
