* Havrik top level: the analog blocks and the nets between them
* The supply is vdda, not vdd: ngspice substitutes the parameter vdd for a node of that
* name when it stands late in a long instance line (past about 96 nodes).
.subckt havrik
+ ref_in clk_out ref_clk fb early tcr run band0 band1 band2 band3 band4 fine0 fine1
+ fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38
+ fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50
+ fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74
+ fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84 fine85 fine86
+ fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98
+ fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109
+ fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120
+ fine121 fine122 fine123 fine124 fine125 fine126 prop0 prop1 prop2 pol p0 p1 p2 p3
+ s0 s1 run_req vdda vss

* reference path
xrefbuf ref_in ref_clk vdda vss refbuf

* oscillator and output
xdco run pol
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32
+ fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44
+ fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56
+ fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68
+ fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80
+ fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92
+ fine93 fine94 fine95 fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104
+ fine105 fine106 fine107 fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115
+ fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126
+ prop0 prop1 prop2
+ dco_out dco_clk vdda vss dco
xoutbuf dco_clk clk_out vdda vss outbuf

* divider
xprescaler dco_out mc run pre vdda vss prescaler
xcounters pre p0 p1 p2 p3 s0 s1 run mc tc vdda vss counters
xretime pre tc ref_clk run_req fb tcr run vdda vss retime

* phase detector
xbbpd ref_clk fb early vdda vss bbpd

* wire loads between blocks
cw_ref_clk ref_clk vss {0.45f*wlf*cfac} $ three loads: detector, retime, logic
cw_dco_out dco_out vss {0.15f*wlf*cfac}
cw_dco_clk dco_clk vss {0.15f*wlf*cfac}
cw_pre pre vss {0.3f*wlf*cfac} $ counters and retime
cw_mc mc vss {0.15f*wlf*cfac}
cw_tc tc vss {0.15f*wlf*cfac}
cw_fb fb vss {0.15f*wlf*cfac}
cw_tcr tcr vss {0.3f*wlf*cfac} $ runs to the logic
cw_early early vss {0.3f*wlf*cfac} $ runs to the logic
cw_run run vss {0.45f*wlf*cfac} $ oscillator, prescaler and counters
cw_run_req run_req vss {0.3f*wlf*cfac} $ from the logic
cw_clk_out clk_out vss {0.15f*wlf*cfac}
cw_pol pol vss {0.3f*wlf*cfac} $ from the logic
cw_band0 band0 vss {0.3f*wlf*cfac}
cw_band1 band1 vss {0.3f*wlf*cfac}
cw_band2 band2 vss {0.3f*wlf*cfac}
cw_band3 band3 vss {0.3f*wlf*cfac}
cw_band4 band4 vss {0.3f*wlf*cfac}
cw_fine0 fine0 vss {0.3f*wlf*cfac}
cw_fine1 fine1 vss {0.3f*wlf*cfac}
cw_fine2 fine2 vss {0.3f*wlf*cfac}
cw_fine3 fine3 vss {0.3f*wlf*cfac}
cw_fine4 fine4 vss {0.3f*wlf*cfac}
cw_fine5 fine5 vss {0.3f*wlf*cfac}
cw_fine6 fine6 vss {0.3f*wlf*cfac}
cw_fine7 fine7 vss {0.3f*wlf*cfac}
cw_fine8 fine8 vss {0.3f*wlf*cfac}
cw_fine9 fine9 vss {0.3f*wlf*cfac}
cw_fine10 fine10 vss {0.3f*wlf*cfac}
cw_fine11 fine11 vss {0.3f*wlf*cfac}
cw_fine12 fine12 vss {0.3f*wlf*cfac}
cw_fine13 fine13 vss {0.3f*wlf*cfac}
cw_fine14 fine14 vss {0.3f*wlf*cfac}
cw_fine15 fine15 vss {0.3f*wlf*cfac}
cw_fine16 fine16 vss {0.3f*wlf*cfac}
cw_fine17 fine17 vss {0.3f*wlf*cfac}
cw_fine18 fine18 vss {0.3f*wlf*cfac}
cw_fine19 fine19 vss {0.3f*wlf*cfac}
cw_fine20 fine20 vss {0.3f*wlf*cfac}
cw_fine21 fine21 vss {0.3f*wlf*cfac}
cw_fine22 fine22 vss {0.3f*wlf*cfac}
cw_fine23 fine23 vss {0.3f*wlf*cfac}
cw_fine24 fine24 vss {0.3f*wlf*cfac}
cw_fine25 fine25 vss {0.3f*wlf*cfac}
cw_fine26 fine26 vss {0.3f*wlf*cfac}
cw_fine27 fine27 vss {0.3f*wlf*cfac}
cw_fine28 fine28 vss {0.3f*wlf*cfac}
cw_fine29 fine29 vss {0.3f*wlf*cfac}
cw_fine30 fine30 vss {0.3f*wlf*cfac}
cw_fine31 fine31 vss {0.3f*wlf*cfac}
cw_fine32 fine32 vss {0.3f*wlf*cfac}
cw_fine33 fine33 vss {0.3f*wlf*cfac}
cw_fine34 fine34 vss {0.3f*wlf*cfac}
cw_fine35 fine35 vss {0.3f*wlf*cfac}
cw_fine36 fine36 vss {0.3f*wlf*cfac}
cw_fine37 fine37 vss {0.3f*wlf*cfac}
cw_fine38 fine38 vss {0.3f*wlf*cfac}
cw_fine39 fine39 vss {0.3f*wlf*cfac}
cw_fine40 fine40 vss {0.3f*wlf*cfac}
cw_fine41 fine41 vss {0.3f*wlf*cfac}
cw_fine42 fine42 vss {0.3f*wlf*cfac}
cw_fine43 fine43 vss {0.3f*wlf*cfac}
cw_fine44 fine44 vss {0.3f*wlf*cfac}
cw_fine45 fine45 vss {0.3f*wlf*cfac}
cw_fine46 fine46 vss {0.3f*wlf*cfac}
cw_fine47 fine47 vss {0.3f*wlf*cfac}
cw_fine48 fine48 vss {0.3f*wlf*cfac}
cw_fine49 fine49 vss {0.3f*wlf*cfac}
cw_fine50 fine50 vss {0.3f*wlf*cfac}
cw_fine51 fine51 vss {0.3f*wlf*cfac}
cw_fine52 fine52 vss {0.3f*wlf*cfac}
cw_fine53 fine53 vss {0.3f*wlf*cfac}
cw_fine54 fine54 vss {0.3f*wlf*cfac}
cw_fine55 fine55 vss {0.3f*wlf*cfac}
cw_fine56 fine56 vss {0.3f*wlf*cfac}
cw_fine57 fine57 vss {0.3f*wlf*cfac}
cw_fine58 fine58 vss {0.3f*wlf*cfac}
cw_fine59 fine59 vss {0.3f*wlf*cfac}
cw_fine60 fine60 vss {0.3f*wlf*cfac}
cw_fine61 fine61 vss {0.3f*wlf*cfac}
cw_fine62 fine62 vss {0.3f*wlf*cfac}
cw_fine63 fine63 vss {0.3f*wlf*cfac}
cw_fine64 fine64 vss {0.3f*wlf*cfac}
cw_fine65 fine65 vss {0.3f*wlf*cfac}
cw_fine66 fine66 vss {0.3f*wlf*cfac}
cw_fine67 fine67 vss {0.3f*wlf*cfac}
cw_fine68 fine68 vss {0.3f*wlf*cfac}
cw_fine69 fine69 vss {0.3f*wlf*cfac}
cw_fine70 fine70 vss {0.3f*wlf*cfac}
cw_fine71 fine71 vss {0.3f*wlf*cfac}
cw_fine72 fine72 vss {0.3f*wlf*cfac}
cw_fine73 fine73 vss {0.3f*wlf*cfac}
cw_fine74 fine74 vss {0.3f*wlf*cfac}
cw_fine75 fine75 vss {0.3f*wlf*cfac}
cw_fine76 fine76 vss {0.3f*wlf*cfac}
cw_fine77 fine77 vss {0.3f*wlf*cfac}
cw_fine78 fine78 vss {0.3f*wlf*cfac}
cw_fine79 fine79 vss {0.3f*wlf*cfac}
cw_fine80 fine80 vss {0.3f*wlf*cfac}
cw_fine81 fine81 vss {0.3f*wlf*cfac}
cw_fine82 fine82 vss {0.3f*wlf*cfac}
cw_fine83 fine83 vss {0.3f*wlf*cfac}
cw_fine84 fine84 vss {0.3f*wlf*cfac}
cw_fine85 fine85 vss {0.3f*wlf*cfac}
cw_fine86 fine86 vss {0.3f*wlf*cfac}
cw_fine87 fine87 vss {0.3f*wlf*cfac}
cw_fine88 fine88 vss {0.3f*wlf*cfac}
cw_fine89 fine89 vss {0.3f*wlf*cfac}
cw_fine90 fine90 vss {0.3f*wlf*cfac}
cw_fine91 fine91 vss {0.3f*wlf*cfac}
cw_fine92 fine92 vss {0.3f*wlf*cfac}
cw_fine93 fine93 vss {0.3f*wlf*cfac}
cw_fine94 fine94 vss {0.3f*wlf*cfac}
cw_fine95 fine95 vss {0.3f*wlf*cfac}
cw_fine96 fine96 vss {0.3f*wlf*cfac}
cw_fine97 fine97 vss {0.3f*wlf*cfac}
cw_fine98 fine98 vss {0.3f*wlf*cfac}
cw_fine99 fine99 vss {0.3f*wlf*cfac}
cw_fine100 fine100 vss {0.3f*wlf*cfac}
cw_fine101 fine101 vss {0.3f*wlf*cfac}
cw_fine102 fine102 vss {0.3f*wlf*cfac}
cw_fine103 fine103 vss {0.3f*wlf*cfac}
cw_fine104 fine104 vss {0.3f*wlf*cfac}
cw_fine105 fine105 vss {0.3f*wlf*cfac}
cw_fine106 fine106 vss {0.3f*wlf*cfac}
cw_fine107 fine107 vss {0.3f*wlf*cfac}
cw_fine108 fine108 vss {0.3f*wlf*cfac}
cw_fine109 fine109 vss {0.3f*wlf*cfac}
cw_fine110 fine110 vss {0.3f*wlf*cfac}
cw_fine111 fine111 vss {0.3f*wlf*cfac}
cw_fine112 fine112 vss {0.3f*wlf*cfac}
cw_fine113 fine113 vss {0.3f*wlf*cfac}
cw_fine114 fine114 vss {0.3f*wlf*cfac}
cw_fine115 fine115 vss {0.3f*wlf*cfac}
cw_fine116 fine116 vss {0.3f*wlf*cfac}
cw_fine117 fine117 vss {0.3f*wlf*cfac}
cw_fine118 fine118 vss {0.3f*wlf*cfac}
cw_fine119 fine119 vss {0.3f*wlf*cfac}
cw_fine120 fine120 vss {0.3f*wlf*cfac}
cw_fine121 fine121 vss {0.3f*wlf*cfac}
cw_fine122 fine122 vss {0.3f*wlf*cfac}
cw_fine123 fine123 vss {0.3f*wlf*cfac}
cw_fine124 fine124 vss {0.3f*wlf*cfac}
cw_fine125 fine125 vss {0.3f*wlf*cfac}
cw_fine126 fine126 vss {0.3f*wlf*cfac}
cw_prop0 prop0 vss {0.3f*wlf*cfac}
cw_prop1 prop1 vss {0.3f*wlf*cfac}
cw_prop2 prop2 vss {0.3f*wlf*cfac}
cw_p0 p0 vss {0.3f*wlf*cfac}
cw_p1 p1 vss {0.3f*wlf*cfac}
cw_p2 p2 vss {0.3f*wlf*cfac}
cw_p3 p3 vss {0.3f*wlf*cfac}
cw_s0 s0 vss {0.3f*wlf*cfac}
cw_s1 s1 vss {0.3f*wlf*cfac}
.ends havrik
