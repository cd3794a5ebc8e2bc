* dco: three-stage ring with switched-capacitor band, fine and proportional loads

.subckt dco en pol band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5
+ fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18
+ fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42
+ fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54
+ fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66
+ fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78
+ fine79 fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90
+ fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98 fine99 fine100 fine101 fine102
+ fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111 fine112
+ fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122
+ fine123 fine124 fine125 fine126 prop0 prop1 prop2 out clk vdd vss

* enable and polarity
Nen_bp en_b en vdd vdd pmos_rvt l=20n nfin=24 $ header gates; pol 0 start timing
Nen_bn en_b en vss vss nmos_rvt l=20n nfin=24 $ header gates; pol 0 start timing
Nen_dp en_d en_b vdd vdd pmos_rvt l=20n nfin=96 $ footer gates; kept fast so both pol starts match
Nen_dn en_d en_b vss vss nmos_rvt l=20n nfin=96 $ footer gates; kept fast so both pol starts match
Npol_bp pol_b pol vdd vdd pmos_rvt l=20n nfin=1 $ static input
Npol_bn pol_b pol vss vss nmos_rvt l=20n nfin=1 $ static input

* ring
* Stages 1 and 2 carry the same header and footer as the gated stage 0, so the three
* nodes are equally sensitive to load and the binary band steps stay equal.
Nr0p r0 r2 h0 vdd pmos_rvt l=70n nfin=240 $ 3.5x L, flicker; sets band 0
Nr0h h0 en_b vdd vdd pmos_rvt l=20n nfin=240 $ turns stage 0 off while en = 0
Nr0n r0 r2 f0 vss nmos_rvt l=70n nfin=240 $ 3.5x L, flicker; sets band 0
Nr0f f0 en_d vss vss nmos_rvt l=20n nfin=240 $ turns stage 0 off while en = 0
Nr1p r1 r0 h1 vdd pmos_rvt l=70n nfin=240 $ 3.5x L, flicker; sets band 0
Nr1h h1 vss vdd vdd pmos_rvt l=20n nfin=240 $ always on, keeps the stages equal
Nr1n r1 r0 f1 vss nmos_rvt l=70n nfin=240 $ 3.5x L, flicker; sets band 0
Nr1f f1 vdd vss vss nmos_rvt l=20n nfin=240 $ always on, keeps the stages equal
Nr2p r2 r1 h2 vdd pmos_rvt l=70n nfin=240 $ 3.5x L, flicker; sets band 0
Nr2h h2 vss vdd vdd pmos_rvt l=20n nfin=240 $ always on, keeps the stages equal
Nr2n r2 r1 f2 vss nmos_rvt l=70n nfin=240 $ 3.5x L, flicker; sets band 0
Nr2f f2 vdd vss vss nmos_rvt l=20n nfin=240 $ always on, keeps the stages equal

* stop clamp on r0, high for pol = 1 and low for pol = 0
* The enable-gated device of each stack sits next to r0, so a running ring sees one off
* drain on r0 whatever pol is. With the pol-gated PMOS there, pol = 1 hung ch on r0 and
* slowed the ring by about one fine unit.
Nclhp ch pol_b vdd vdd pmos_rvt l=20n nfin=4 $ holds a stopped node only
Nclp r0 en_d ch vdd pmos_rvt l=20n nfin=4 $ holds a stopped node only
Ncll r0 en_b cl vss nmos_rvt l=20n nfin=4 $ holds a stopped node only
Ncln cl pol_b vss vss nmos_rvt l=20n nfin=4 $ holds a stopped node only

* prescaler tap
Ntapp out r2 vdd vdd pmos_rvt l=20n nfin=16 $ drives the prescaler
Ntapn out r2 vss vss nmos_rvt l=20n nfin=16 $ drives the prescaler

* output tap
* The output path slices r1 at its own mean rather than at a device threshold: r1 is AC
* coupled into an inverter that Rslc holds at its switching point, so the ring's unequal
* rise and fall delays move the output duty far less. In standby sl is parked low and clk
* rests high. After a wake sl settles within about 3 RC (1.5 to 2.5 ns).
Cslc r1 sl {4f*cfac} $ about 8x the slicer's input, so sl swings 0.6 V
Rslc clk sl {100k*rfac} $ RC of 0.4 ns, corner far below 5 GHz
Nslp clk sl vdd vdd pmos_rvt l=20n nfin=4 $ equal fins, switching point near vdd/2
Nsln clk sl vss vss nmos_rvt l=20n nfin=4 $ equal fins, switching point near vdd/2
Nslo sl en_b vss vss nmos_rvt l=20n nfin=1 $ parks sl low in standby, no crossbar current

* band bank, binary
* Every switch of the band, fine and prop arrays is the kit's highest-threshold NMOS. With
* rvt switches the off plates on a node parked high sagged by 0.2 to 0.3 V in 1 us of
* standby at ss, and the DCO restarted fast. The fins stay as they were, because the higher
* on-resistance moves no band's fine span by more than about 2 % at ss.
* Bits 3 and 4 are split over the three nodes. Bits 0 to 2 sit on one node each and
* are trimmed by a few percent for equal period steps per LSB (measured at tt).
Cband0 r0 xband0 {16.85f*cfac}
Nband0 xband0 band0 vss vss nmos_sram l=20n nfin=48 $ RC kept equal across bits
Cband1 r2 xband1 {34.4f*cfac}
Nband1 xband1 band1 vss vss nmos_sram l=20n nfin=96 $ RC kept equal across bits
Cband2 r1 xband2 {73.27f*cfac}
Nband2 xband2 band2 vss vss nmos_sram l=20n nfin=192 $ RC kept equal across bits
Cband3a r0 xband3a {46.04f*cfac}
Nband3a xband3a band3 vss vss nmos_sram l=20n nfin=128 $ RC kept equal across bits
Cband3b r1 xband3b {46.04f*cfac}
Nband3b xband3b band3 vss vss nmos_sram l=20n nfin=128 $ RC kept equal across bits
Cband3c r2 xband3c {46.04f*cfac}
Nband3c xband3c band3 vss vss nmos_sram l=20n nfin=128 $ RC kept equal across bits
Cband4a r0 xband4a {91.94f*cfac}
Nband4a xband4a band4 vss vss nmos_sram l=20n nfin=256 $ RC kept equal across bits
Cband4b r1 xband4b {91.94f*cfac}
Nband4b xband4b band4 vss vss nmos_sram l=20n nfin=256 $ RC kept equal across bits
Cband4c r2 xband4c {91.94f*cfac}
Nband4c xband4c band4 vss vss nmos_sram l=20n nfin=256 $ RC kept equal across bits

* fine array, thermometer
* An off switch leaves about 0.16 fF (mostly its wire load) in series with its unit,
* so a 0.33 fF unit steps the node by about 0.22 fF.
Cfine0 r0 xfine0 {0.3296f*cfac}
Nfine0 xfine0 fine0 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine1 r1 xfine1 {0.3296f*cfac}
Nfine1 xfine1 fine1 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine2 r2 xfine2 {0.3296f*cfac}
Nfine2 xfine2 fine2 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine3 r0 xfine3 {0.3296f*cfac}
Nfine3 xfine3 fine3 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine4 r1 xfine4 {0.3296f*cfac}
Nfine4 xfine4 fine4 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine5 r2 xfine5 {0.3296f*cfac}
Nfine5 xfine5 fine5 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine6 r0 xfine6 {0.3296f*cfac}
Nfine6 xfine6 fine6 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine7 r1 xfine7 {0.3296f*cfac}
Nfine7 xfine7 fine7 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine8 r2 xfine8 {0.3296f*cfac}
Nfine8 xfine8 fine8 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine9 r0 xfine9 {0.3296f*cfac}
Nfine9 xfine9 fine9 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine10 r1 xfine10 {0.3296f*cfac}
Nfine10 xfine10 fine10 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine11 r2 xfine11 {0.3296f*cfac}
Nfine11 xfine11 fine11 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine12 r0 xfine12 {0.3296f*cfac}
Nfine12 xfine12 fine12 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine13 r1 xfine13 {0.3296f*cfac}
Nfine13 xfine13 fine13 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine14 r2 xfine14 {0.3296f*cfac}
Nfine14 xfine14 fine14 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine15 r0 xfine15 {0.3296f*cfac}
Nfine15 xfine15 fine15 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine16 r1 xfine16 {0.3296f*cfac}
Nfine16 xfine16 fine16 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine17 r2 xfine17 {0.3296f*cfac}
Nfine17 xfine17 fine17 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine18 r0 xfine18 {0.3296f*cfac}
Nfine18 xfine18 fine18 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine19 r1 xfine19 {0.3296f*cfac}
Nfine19 xfine19 fine19 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine20 r2 xfine20 {0.3296f*cfac}
Nfine20 xfine20 fine20 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine21 r0 xfine21 {0.3296f*cfac}
Nfine21 xfine21 fine21 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine22 r1 xfine22 {0.3296f*cfac}
Nfine22 xfine22 fine22 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine23 r2 xfine23 {0.3296f*cfac}
Nfine23 xfine23 fine23 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine24 r0 xfine24 {0.3296f*cfac}
Nfine24 xfine24 fine24 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine25 r1 xfine25 {0.3296f*cfac}
Nfine25 xfine25 fine25 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine26 r2 xfine26 {0.3296f*cfac}
Nfine26 xfine26 fine26 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine27 r0 xfine27 {0.3296f*cfac}
Nfine27 xfine27 fine27 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine28 r1 xfine28 {0.3296f*cfac}
Nfine28 xfine28 fine28 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine29 r2 xfine29 {0.3296f*cfac}
Nfine29 xfine29 fine29 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine30 r0 xfine30 {0.3296f*cfac}
Nfine30 xfine30 fine30 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine31 r1 xfine31 {0.3296f*cfac}
Nfine31 xfine31 fine31 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine32 r2 xfine32 {0.3296f*cfac}
Nfine32 xfine32 fine32 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine33 r0 xfine33 {0.3296f*cfac}
Nfine33 xfine33 fine33 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine34 r1 xfine34 {0.3296f*cfac}
Nfine34 xfine34 fine34 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine35 r2 xfine35 {0.3296f*cfac}
Nfine35 xfine35 fine35 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine36 r0 xfine36 {0.3296f*cfac}
Nfine36 xfine36 fine36 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine37 r1 xfine37 {0.3296f*cfac}
Nfine37 xfine37 fine37 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine38 r2 xfine38 {0.3296f*cfac}
Nfine38 xfine38 fine38 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine39 r0 xfine39 {0.3296f*cfac}
Nfine39 xfine39 fine39 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine40 r1 xfine40 {0.3296f*cfac}
Nfine40 xfine40 fine40 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine41 r2 xfine41 {0.3296f*cfac}
Nfine41 xfine41 fine41 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine42 r0 xfine42 {0.3296f*cfac}
Nfine42 xfine42 fine42 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine43 r1 xfine43 {0.3296f*cfac}
Nfine43 xfine43 fine43 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine44 r2 xfine44 {0.3296f*cfac}
Nfine44 xfine44 fine44 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine45 r0 xfine45 {0.3296f*cfac}
Nfine45 xfine45 fine45 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine46 r1 xfine46 {0.3296f*cfac}
Nfine46 xfine46 fine46 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine47 r2 xfine47 {0.3296f*cfac}
Nfine47 xfine47 fine47 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine48 r0 xfine48 {0.3296f*cfac}
Nfine48 xfine48 fine48 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine49 r1 xfine49 {0.3296f*cfac}
Nfine49 xfine49 fine49 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine50 r2 xfine50 {0.3296f*cfac}
Nfine50 xfine50 fine50 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine51 r0 xfine51 {0.3296f*cfac}
Nfine51 xfine51 fine51 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine52 r1 xfine52 {0.3296f*cfac}
Nfine52 xfine52 fine52 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine53 r2 xfine53 {0.3296f*cfac}
Nfine53 xfine53 fine53 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine54 r0 xfine54 {0.3296f*cfac}
Nfine54 xfine54 fine54 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine55 r1 xfine55 {0.3296f*cfac}
Nfine55 xfine55 fine55 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine56 r2 xfine56 {0.3296f*cfac}
Nfine56 xfine56 fine56 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine57 r0 xfine57 {0.3296f*cfac}
Nfine57 xfine57 fine57 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine58 r1 xfine58 {0.3296f*cfac}
Nfine58 xfine58 fine58 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine59 r2 xfine59 {0.3296f*cfac}
Nfine59 xfine59 fine59 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine60 r0 xfine60 {0.3296f*cfac}
Nfine60 xfine60 fine60 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine61 r1 xfine61 {0.3296f*cfac}
Nfine61 xfine61 fine61 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine62 r2 xfine62 {0.3296f*cfac}
Nfine62 xfine62 fine62 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine63 r0 xfine63 {0.3296f*cfac}
Nfine63 xfine63 fine63 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine64 r1 xfine64 {0.3296f*cfac}
Nfine64 xfine64 fine64 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine65 r2 xfine65 {0.3296f*cfac}
Nfine65 xfine65 fine65 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine66 r0 xfine66 {0.3296f*cfac}
Nfine66 xfine66 fine66 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine67 r1 xfine67 {0.3296f*cfac}
Nfine67 xfine67 fine67 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine68 r2 xfine68 {0.3296f*cfac}
Nfine68 xfine68 fine68 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine69 r0 xfine69 {0.3296f*cfac}
Nfine69 xfine69 fine69 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine70 r1 xfine70 {0.3296f*cfac}
Nfine70 xfine70 fine70 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine71 r2 xfine71 {0.3296f*cfac}
Nfine71 xfine71 fine71 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine72 r0 xfine72 {0.3296f*cfac}
Nfine72 xfine72 fine72 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine73 r1 xfine73 {0.3296f*cfac}
Nfine73 xfine73 fine73 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine74 r2 xfine74 {0.3296f*cfac}
Nfine74 xfine74 fine74 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine75 r0 xfine75 {0.3296f*cfac}
Nfine75 xfine75 fine75 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine76 r1 xfine76 {0.3296f*cfac}
Nfine76 xfine76 fine76 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine77 r2 xfine77 {0.3296f*cfac}
Nfine77 xfine77 fine77 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine78 r0 xfine78 {0.3296f*cfac}
Nfine78 xfine78 fine78 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine79 r1 xfine79 {0.3296f*cfac}
Nfine79 xfine79 fine79 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine80 r2 xfine80 {0.3296f*cfac}
Nfine80 xfine80 fine80 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine81 r0 xfine81 {0.3296f*cfac}
Nfine81 xfine81 fine81 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine82 r1 xfine82 {0.3296f*cfac}
Nfine82 xfine82 fine82 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine83 r2 xfine83 {0.3296f*cfac}
Nfine83 xfine83 fine83 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine84 r0 xfine84 {0.3296f*cfac}
Nfine84 xfine84 fine84 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine85 r1 xfine85 {0.3296f*cfac}
Nfine85 xfine85 fine85 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine86 r2 xfine86 {0.3296f*cfac}
Nfine86 xfine86 fine86 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine87 r0 xfine87 {0.3296f*cfac}
Nfine87 xfine87 fine87 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine88 r1 xfine88 {0.3296f*cfac}
Nfine88 xfine88 fine88 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine89 r2 xfine89 {0.3296f*cfac}
Nfine89 xfine89 fine89 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine90 r0 xfine90 {0.3296f*cfac}
Nfine90 xfine90 fine90 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine91 r1 xfine91 {0.3296f*cfac}
Nfine91 xfine91 fine91 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine92 r2 xfine92 {0.3296f*cfac}
Nfine92 xfine92 fine92 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine93 r0 xfine93 {0.3296f*cfac}
Nfine93 xfine93 fine93 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine94 r1 xfine94 {0.3296f*cfac}
Nfine94 xfine94 fine94 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine95 r2 xfine95 {0.3296f*cfac}
Nfine95 xfine95 fine95 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine96 r0 xfine96 {0.3296f*cfac}
Nfine96 xfine96 fine96 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine97 r1 xfine97 {0.3296f*cfac}
Nfine97 xfine97 fine97 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine98 r2 xfine98 {0.3296f*cfac}
Nfine98 xfine98 fine98 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine99 r0 xfine99 {0.3296f*cfac}
Nfine99 xfine99 fine99 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine100 r1 xfine100 {0.3296f*cfac}
Nfine100 xfine100 fine100 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine101 r2 xfine101 {0.3296f*cfac}
Nfine101 xfine101 fine101 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine102 r0 xfine102 {0.3296f*cfac}
Nfine102 xfine102 fine102 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine103 r1 xfine103 {0.3296f*cfac}
Nfine103 xfine103 fine103 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine104 r2 xfine104 {0.3296f*cfac}
Nfine104 xfine104 fine104 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine105 r0 xfine105 {0.3296f*cfac}
Nfine105 xfine105 fine105 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine106 r1 xfine106 {0.3296f*cfac}
Nfine106 xfine106 fine106 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine107 r2 xfine107 {0.3296f*cfac}
Nfine107 xfine107 fine107 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine108 r0 xfine108 {0.3296f*cfac}
Nfine108 xfine108 fine108 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine109 r1 xfine109 {0.3296f*cfac}
Nfine109 xfine109 fine109 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine110 r2 xfine110 {0.3296f*cfac}
Nfine110 xfine110 fine110 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine111 r0 xfine111 {0.3296f*cfac}
Nfine111 xfine111 fine111 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine112 r1 xfine112 {0.3296f*cfac}
Nfine112 xfine112 fine112 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine113 r2 xfine113 {0.3296f*cfac}
Nfine113 xfine113 fine113 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine114 r0 xfine114 {0.3296f*cfac}
Nfine114 xfine114 fine114 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine115 r1 xfine115 {0.3296f*cfac}
Nfine115 xfine115 fine115 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine116 r2 xfine116 {0.3296f*cfac}
Nfine116 xfine116 fine116 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine117 r0 xfine117 {0.3296f*cfac}
Nfine117 xfine117 fine117 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine118 r1 xfine118 {0.3296f*cfac}
Nfine118 xfine118 fine118 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine119 r2 xfine119 {0.3296f*cfac}
Nfine119 xfine119 fine119 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine120 r0 xfine120 {0.3296f*cfac}
Nfine120 xfine120 fine120 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine121 r1 xfine121 {0.3296f*cfac}
Nfine121 xfine121 fine121 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine122 r2 xfine122 {0.3296f*cfac}
Nfine122 xfine122 fine122 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine123 r0 xfine123 {0.3296f*cfac}
Nfine123 xfine123 fine123 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine124 r1 xfine124 {0.3296f*cfac}
Nfine124 xfine124 fine124 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine125 r2 xfine125 {0.3296f*cfac}
Nfine125 xfine125 fine125 vss vss nmos_sram l=20n nfin=1 $ unit switch
Cfine126 r0 xfine126 {0.3296f*cfac}
Nfine126 xfine126 fine126 vss vss nmos_sram l=20n nfin=1 $ unit switch

* proportional loads, 1/8, 1/4 and 1/2 of a fine unit's step
* An off switch leaves about 0.14 fF (its wire load and junction) in series with the
* capacitor, so the step grows as C^2/(C + 0.14 fF) and these small capacitors are sized
* from the dco bench at tt, ss and ff (steps 0.15-0.19 and 0.29-0.35 unit for 0.10 and
* 0.15 fF). A shunt on the bottom plate instead gave steps that moved by a factor of 2
* between tt and ff.
Cprop0 r1 xprop0 {0.0829f*cfac}
Nprop0 xprop0 prop0 vss vss nmos_sram l=20n nfin=1 $ unit switch, keeps the off load of a fine unit
Cprop1 r1 xprop1 {0.1287f*cfac}
Nprop1 xprop1 prop1 vss vss nmos_sram l=20n nfin=1 $ unit switch, keeps the off load of a fine unit
Cprop2 r1 xprop2 {0.2069f*cfac}
Nprop2 xprop2 prop2 vss vss nmos_sram l=20n nfin=1 $ unit switch, keeps the off load of a fine unit

* wire loads
cw_r0 r0 vss {0.6f*wlf*cfac} $ runs along a third of the cap array
cw_r1 r1 vss {0.6f*wlf*cfac} $ runs along a third of the cap array
cw_r2 r2 vss {0.6f*wlf*cfac} $ runs along a third of the cap array
cw_en_b en_b vss {0.15f*wlf*cfac}
cw_en_d en_d vss {0.15f*wlf*cfac}
cw_pol_b pol_b vss {0.15f*wlf*cfac}
cw_h0 h0 vss {0.15f*wlf*cfac}
cw_f0 f0 vss {0.15f*wlf*cfac}
cw_h1 h1 vss {0.15f*wlf*cfac}
cw_f1 f1 vss {0.15f*wlf*cfac}
cw_h2 h2 vss {0.15f*wlf*cfac}
cw_f2 f2 vss {0.15f*wlf*cfac}
cw_ch ch vss {0.15f*wlf*cfac}
cw_cl cl vss {0.15f*wlf*cfac}
cw_out out vss {0.15f*wlf*cfac}
cw_sl sl vss {0.15f*wlf*cfac}
cw_clk clk vss {0.15f*wlf*cfac}
cw_xband0 xband0 vss {0.15f*wlf*cfac}
cw_xband1 xband1 vss {0.15f*wlf*cfac}
cw_xband2 xband2 vss {0.15f*wlf*cfac}
cw_xband3a xband3a vss {0.15f*wlf*cfac}
cw_xband3b xband3b vss {0.15f*wlf*cfac}
cw_xband3c xband3c vss {0.15f*wlf*cfac}
cw_xband4a xband4a vss {0.15f*wlf*cfac}
cw_xband4b xband4b vss {0.15f*wlf*cfac}
cw_xband4c xband4c vss {0.15f*wlf*cfac}
cw_xfine0 xfine0 vss {0.15f*wlf*cfac}
cw_xfine1 xfine1 vss {0.15f*wlf*cfac}
cw_xfine2 xfine2 vss {0.15f*wlf*cfac}
cw_xfine3 xfine3 vss {0.15f*wlf*cfac}
cw_xfine4 xfine4 vss {0.15f*wlf*cfac}
cw_xfine5 xfine5 vss {0.15f*wlf*cfac}
cw_xfine6 xfine6 vss {0.15f*wlf*cfac}
cw_xfine7 xfine7 vss {0.15f*wlf*cfac}
cw_xfine8 xfine8 vss {0.15f*wlf*cfac}
cw_xfine9 xfine9 vss {0.15f*wlf*cfac}
cw_xfine10 xfine10 vss {0.15f*wlf*cfac}
cw_xfine11 xfine11 vss {0.15f*wlf*cfac}
cw_xfine12 xfine12 vss {0.15f*wlf*cfac}
cw_xfine13 xfine13 vss {0.15f*wlf*cfac}
cw_xfine14 xfine14 vss {0.15f*wlf*cfac}
cw_xfine15 xfine15 vss {0.15f*wlf*cfac}
cw_xfine16 xfine16 vss {0.15f*wlf*cfac}
cw_xfine17 xfine17 vss {0.15f*wlf*cfac}
cw_xfine18 xfine18 vss {0.15f*wlf*cfac}
cw_xfine19 xfine19 vss {0.15f*wlf*cfac}
cw_xfine20 xfine20 vss {0.15f*wlf*cfac}
cw_xfine21 xfine21 vss {0.15f*wlf*cfac}
cw_xfine22 xfine22 vss {0.15f*wlf*cfac}
cw_xfine23 xfine23 vss {0.15f*wlf*cfac}
cw_xfine24 xfine24 vss {0.15f*wlf*cfac}
cw_xfine25 xfine25 vss {0.15f*wlf*cfac}
cw_xfine26 xfine26 vss {0.15f*wlf*cfac}
cw_xfine27 xfine27 vss {0.15f*wlf*cfac}
cw_xfine28 xfine28 vss {0.15f*wlf*cfac}
cw_xfine29 xfine29 vss {0.15f*wlf*cfac}
cw_xfine30 xfine30 vss {0.15f*wlf*cfac}
cw_xfine31 xfine31 vss {0.15f*wlf*cfac}
cw_xfine32 xfine32 vss {0.15f*wlf*cfac}
cw_xfine33 xfine33 vss {0.15f*wlf*cfac}
cw_xfine34 xfine34 vss {0.15f*wlf*cfac}
cw_xfine35 xfine35 vss {0.15f*wlf*cfac}
cw_xfine36 xfine36 vss {0.15f*wlf*cfac}
cw_xfine37 xfine37 vss {0.15f*wlf*cfac}
cw_xfine38 xfine38 vss {0.15f*wlf*cfac}
cw_xfine39 xfine39 vss {0.15f*wlf*cfac}
cw_xfine40 xfine40 vss {0.15f*wlf*cfac}
cw_xfine41 xfine41 vss {0.15f*wlf*cfac}
cw_xfine42 xfine42 vss {0.15f*wlf*cfac}
cw_xfine43 xfine43 vss {0.15f*wlf*cfac}
cw_xfine44 xfine44 vss {0.15f*wlf*cfac}
cw_xfine45 xfine45 vss {0.15f*wlf*cfac}
cw_xfine46 xfine46 vss {0.15f*wlf*cfac}
cw_xfine47 xfine47 vss {0.15f*wlf*cfac}
cw_xfine48 xfine48 vss {0.15f*wlf*cfac}
cw_xfine49 xfine49 vss {0.15f*wlf*cfac}
cw_xfine50 xfine50 vss {0.15f*wlf*cfac}
cw_xfine51 xfine51 vss {0.15f*wlf*cfac}
cw_xfine52 xfine52 vss {0.15f*wlf*cfac}
cw_xfine53 xfine53 vss {0.15f*wlf*cfac}
cw_xfine54 xfine54 vss {0.15f*wlf*cfac}
cw_xfine55 xfine55 vss {0.15f*wlf*cfac}
cw_xfine56 xfine56 vss {0.15f*wlf*cfac}
cw_xfine57 xfine57 vss {0.15f*wlf*cfac}
cw_xfine58 xfine58 vss {0.15f*wlf*cfac}
cw_xfine59 xfine59 vss {0.15f*wlf*cfac}
cw_xfine60 xfine60 vss {0.15f*wlf*cfac}
cw_xfine61 xfine61 vss {0.15f*wlf*cfac}
cw_xfine62 xfine62 vss {0.15f*wlf*cfac}
cw_xfine63 xfine63 vss {0.15f*wlf*cfac}
cw_xfine64 xfine64 vss {0.15f*wlf*cfac}
cw_xfine65 xfine65 vss {0.15f*wlf*cfac}
cw_xfine66 xfine66 vss {0.15f*wlf*cfac}
cw_xfine67 xfine67 vss {0.15f*wlf*cfac}
cw_xfine68 xfine68 vss {0.15f*wlf*cfac}
cw_xfine69 xfine69 vss {0.15f*wlf*cfac}
cw_xfine70 xfine70 vss {0.15f*wlf*cfac}
cw_xfine71 xfine71 vss {0.15f*wlf*cfac}
cw_xfine72 xfine72 vss {0.15f*wlf*cfac}
cw_xfine73 xfine73 vss {0.15f*wlf*cfac}
cw_xfine74 xfine74 vss {0.15f*wlf*cfac}
cw_xfine75 xfine75 vss {0.15f*wlf*cfac}
cw_xfine76 xfine76 vss {0.15f*wlf*cfac}
cw_xfine77 xfine77 vss {0.15f*wlf*cfac}
cw_xfine78 xfine78 vss {0.15f*wlf*cfac}
cw_xfine79 xfine79 vss {0.15f*wlf*cfac}
cw_xfine80 xfine80 vss {0.15f*wlf*cfac}
cw_xfine81 xfine81 vss {0.15f*wlf*cfac}
cw_xfine82 xfine82 vss {0.15f*wlf*cfac}
cw_xfine83 xfine83 vss {0.15f*wlf*cfac}
cw_xfine84 xfine84 vss {0.15f*wlf*cfac}
cw_xfine85 xfine85 vss {0.15f*wlf*cfac}
cw_xfine86 xfine86 vss {0.15f*wlf*cfac}
cw_xfine87 xfine87 vss {0.15f*wlf*cfac}
cw_xfine88 xfine88 vss {0.15f*wlf*cfac}
cw_xfine89 xfine89 vss {0.15f*wlf*cfac}
cw_xfine90 xfine90 vss {0.15f*wlf*cfac}
cw_xfine91 xfine91 vss {0.15f*wlf*cfac}
cw_xfine92 xfine92 vss {0.15f*wlf*cfac}
cw_xfine93 xfine93 vss {0.15f*wlf*cfac}
cw_xfine94 xfine94 vss {0.15f*wlf*cfac}
cw_xfine95 xfine95 vss {0.15f*wlf*cfac}
cw_xfine96 xfine96 vss {0.15f*wlf*cfac}
cw_xfine97 xfine97 vss {0.15f*wlf*cfac}
cw_xfine98 xfine98 vss {0.15f*wlf*cfac}
cw_xfine99 xfine99 vss {0.15f*wlf*cfac}
cw_xfine100 xfine100 vss {0.15f*wlf*cfac}
cw_xfine101 xfine101 vss {0.15f*wlf*cfac}
cw_xfine102 xfine102 vss {0.15f*wlf*cfac}
cw_xfine103 xfine103 vss {0.15f*wlf*cfac}
cw_xfine104 xfine104 vss {0.15f*wlf*cfac}
cw_xfine105 xfine105 vss {0.15f*wlf*cfac}
cw_xfine106 xfine106 vss {0.15f*wlf*cfac}
cw_xfine107 xfine107 vss {0.15f*wlf*cfac}
cw_xfine108 xfine108 vss {0.15f*wlf*cfac}
cw_xfine109 xfine109 vss {0.15f*wlf*cfac}
cw_xfine110 xfine110 vss {0.15f*wlf*cfac}
cw_xfine111 xfine111 vss {0.15f*wlf*cfac}
cw_xfine112 xfine112 vss {0.15f*wlf*cfac}
cw_xfine113 xfine113 vss {0.15f*wlf*cfac}
cw_xfine114 xfine114 vss {0.15f*wlf*cfac}
cw_xfine115 xfine115 vss {0.15f*wlf*cfac}
cw_xfine116 xfine116 vss {0.15f*wlf*cfac}
cw_xfine117 xfine117 vss {0.15f*wlf*cfac}
cw_xfine118 xfine118 vss {0.15f*wlf*cfac}
cw_xfine119 xfine119 vss {0.15f*wlf*cfac}
cw_xfine120 xfine120 vss {0.15f*wlf*cfac}
cw_xfine121 xfine121 vss {0.15f*wlf*cfac}
cw_xfine122 xfine122 vss {0.15f*wlf*cfac}
cw_xfine123 xfine123 vss {0.15f*wlf*cfac}
cw_xfine124 xfine124 vss {0.15f*wlf*cfac}
cw_xfine125 xfine125 vss {0.15f*wlf*cfac}
cw_xfine126 xfine126 vss {0.15f*wlf*cfac}
cw_xprop0 xprop0 vss {0.15f*wlf*cfac}
cw_xprop1 xprop1 vss {0.15f*wlf*cfac}
cw_xprop2 xprop2 vss {0.15f*wlf*cfac}
.ends dco
