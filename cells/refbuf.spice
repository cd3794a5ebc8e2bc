* Reference buffer: two inverters that square up the pin's RC edge
.subckt refbuf in out vdd vss

* input stage
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2 $ small: the 20 fF pin sets the input edge anyway
Nn1 mid in vss vss nmos_rvt l=20n nfin=2 $ equal fins put the threshold near vdd/2

* output stage
Np2 out mid vdd vdd pmos_rvt l=20n nfin=5 $ one fin more, P is a little weaker than N
Nn2 out mid vss vss nmos_rvt l=20n nfin=4 $ about 3 fF of detector, retime and logic load

cw_mid mid vss {0.15f*wlf*cfac}
.ends refbuf
