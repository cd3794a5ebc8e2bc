* Output buffer: four inverters tapered by 3 into the serializer's input
.subckt outbuf in out vdd vss

* slvt throughout: the most overdrive, so a threshold offset moves each edge least
Np1 n1 in vdd vdd pmos_slvt l=20n nfin=2 $ light load on the slicer
Nn1 n1 in vss vss nmos_slvt l=20n nfin=2 $ equal fins, threshold near vdd/2 for duty
Np2 n2 n1 vdd vdd pmos_slvt l=20n nfin=6 $ taper 3
Nn2 n2 n1 vss vss nmos_slvt l=20n nfin=6 $ taper 3
Np3 n3 n2 vdd vdd pmos_slvt l=20n nfin=18 $ taper 3
Nn3 n3 n2 vss vss nmos_slvt l=20n nfin=18 $ taper 3
Np4 out n3 vdd vdd pmos_slvt l=20n nfin=54 $ taper 3, then fanout about 6 into 30 fF
Nn4 out n3 vss vss nmos_slvt l=20n nfin=54 $ taper 3, then fanout about 6 into 30 fF

cw_n1 n1 vss {0.15f*wlf*cfac}
cw_n2 n2 vss {0.15f*wlf*cfac}
cw_n3 n3 vss {0.3f*wlf*cfac} $ spans the wide last stage
.ends outbuf
