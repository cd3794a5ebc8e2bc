* Retime: tc to tcr on pre, fb from tcr rise to reference fall, run_req to run on reference rise

* static master-slave flip-flop, rising edge, keepers so a stopped clock holds state
.subckt retime_dff d clk q qn clkn vdd vss
Npc clkn clk vdd vdd pmos_rvt l=20n nfin=2 $ local clock inverter, four TG gates
Nnc clkn clk vss vss nmos_rvt l=20n nfin=2 $ local clock inverter, four TG gates

* master, open while clk is low
Nmn m clkn d vss nmos_rvt l=20n nfin=2 $ TG well above the keeper
Nmp m clk d vdd pmos_rvt l=20n nfin=2 $ TG well above the keeper
Nmfp mb m vdd vdd pmos_rvt l=20n nfin=3 $ drives the slave TG and its keeper
Nmfn mb m vss vss nmos_rvt l=20n nfin=3 $ drives the slave TG and its keeper
Nmkp m mb vdd vdd pmos_rvt l=40n nfin=1 $ 2x L: weak keeper, overdriven through the TG
Nmkn m mb vss vss nmos_rvt l=40n nfin=1 $ 2x L: weak keeper, overdriven through the TG

* slave, open while clk is high
Nsn qn clk mb vss nmos_rvt l=20n nfin=2 $ TG well above the keeper
Nsp qn clkn mb vdd pmos_rvt l=20n nfin=2 $ TG well above the keeper
Nsfp q qn vdd vdd pmos_rvt l=20n nfin=4 $ output: up to 5 fF on run
Nsfn q qn vss vss nmos_rvt l=20n nfin=4 $ output: up to 5 fF on run
Nskp qn q vdd vdd pmos_rvt l=40n nfin=1 $ 2x L: weak keeper, overdriven through the TG
Nskn qn q vss vss nmos_rvt l=40n nfin=1 $ 2x L: weak keeper, overdriven through the TG

cw_m m vss {0.15f*wlf*cfac}
cw_mb mb vss {0.15f*wlf*cfac}
cw_clkn clkn vss {0.15f*wlf*cfac}
cw_qn qn vss {0.15f*wlf*cfac}
cw_q q vss {0.15f*wlf*cfac}
.ends retime_dff

.subckt retime pre tc ref run_req fb tcr run vdd vss

* flip-flops
xtcr tc pre tcr tcrn pren vdd vss retime_dff
xrun run_req ref run runn refn vdd vss retime_dff

* reset pulse on the reference fall
Nd1p refd refn vdd vdd pmos_rvt l=40n nfin=1 $ 2x L: slow delay sets the pulse width
Nd1n refd refn vss vss nmos_rvt l=40n nfin=1 $ 2x L: slow delay sets the pulse width
Nd2p refdn refd vdd vdd pmos_rvt l=40n nfin=1 $ 2x L: slow delay sets the pulse width
Nd2n refdn refd vss vss nmos_rvt l=40n nfin=1 $ 2x L: slow delay sets the pulse width
Nr1p rs1 ref vdd vdd pmos_rvt l=20n nfin=4 $ NOR pull-up stack, full pulse into 1 fF
Nr2p rst refdn rs1 vdd pmos_rvt l=20n nfin=4 $ NOR pull-up stack, full pulse into 1 fF
Nr1n rst ref vss vss nmos_rvt l=20n nfin=1 $ NOR, ends the pulse
Nr2n rst refdn vss vss nmos_rvt l=20n nfin=1 $ NOR, ends the pulse

* arming latch
* an is low (armed) while tcr is low and goes high once fb has been set, so each tcr rise
* sets fb once. A tcr rise during the reset pulse stays armed and sets fb after the pulse,
* so the pulse width never moves the sign boundary away from the reference fall.
Narm an tcrn vss vss nmos_rvt l=20n nfin=2 $ beats the long keeper
Nuse1 use tcrn vdd vdd pmos_rvt l=20n nfin=2 $ stack beats the long keeper
Nuse2 an holdn use vdd pmos_rvt l=20n nfin=2 $ stack beats the long keeper
Nap a an vdd vdd pmos_rvt l=20n nfin=1 $ keeper forward half
Nan a an vss vss nmos_rvt l=20n nfin=1 $ keeper forward half
Nakp an a vdd vdd pmos_rvt l=40n nfin=1 $ 2x L: weak keeper, overdriven
Nakn an a vss vss nmos_rvt l=40n nfin=1 $ 2x L: weak keeper, overdriven

* fb state: set by tcr while armed, cleared by the pulse
Nst1 st1 rst vdd vdd pmos_rvt l=20n nfin=4 $ blocks the set during the pulse
Nst2 st2 an st1 vdd pmos_rvt l=20n nfin=4 $ armed
Nst3 hold tcrn st2 vdd pmos_rvt l=20n nfin=4 $ switches last, so it sits next to hold
Nclr hold rst vss vss nmos_rvt l=20n nfin=2 $ beats the long keeper
Nhp holdn hold vdd vdd pmos_rvt l=20n nfin=2 $ keeper forward half, drives the output stage
Nhn holdn hold vss vss nmos_rvt l=20n nfin=2 $ keeper forward half, drives the output stage
Nhkp hold holdn vdd vdd pmos_rvt l=40n nfin=1 $ 2x L: weak keeper, overdriven
Nhkn hold holdn vss vss nmos_rvt l=40n nfin=1 $ 2x L: weak keeper, overdriven
Nfp fb holdn vdd vdd pmos_rvt l=20n nfin=3 $ fast fb edge into the detector, isolates hold from kickback
Nfn fb holdn vss vss nmos_rvt l=20n nfin=3 $ fast fb edge into the detector, isolates hold from kickback

cw_tcrn tcrn vss {0.15f*wlf*cfac}
cw_pren pren vss {0.15f*wlf*cfac}
cw_runn runn vss {0.15f*wlf*cfac}
cw_refn refn vss {0.15f*wlf*cfac}
cw_refd refd vss {0.15f*wlf*cfac}
cw_refdn refdn vss {0.15f*wlf*cfac}
cw_rs1 rs1 vss {0.15f*wlf*cfac}
cw_rst rst vss {0.15f*wlf*cfac}
cw_use use vss {0.15f*wlf*cfac}
cw_an an vss {0.15f*wlf*cfac}
cw_a a vss {0.15f*wlf*cfac}
cw_st1 st1 vss {0.15f*wlf*cfac}
cw_st2 st2 vss {0.15f*wlf*cfac}
cw_hold hold vss {0.15f*wlf*cfac}
cw_holdn holdn vss {0.15f*wlf*cfac}
.ends retime
