.subckt pll_bias VDD VSS EN FAST IB_CP IB_DAC IB_VI VBP VBPC VBN VBNC VREF

* enable inverter
xmen_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gates
xmen_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmfa_n FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two switch gates
xmfa_p FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* constant-gm core
* the core runs on its own node PB, so the ring's gate load on VBP stays out of its slow regenerative loop
* long devices, because their flicker noise reaches the ring current below the filters' corner
xmp1 VBN PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit source, 16 times the area of 2/1
xmp2 PC PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos unit
xmp2c PB PCAS PC VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded diode holds the unit's own vds
xmn1c VBN VBNC NC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same for the nmos unit
xmn1 NC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, the main flicker source
xmn2 PB VBN NR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 4
xrs NR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=24.95 $ sets 10 ua at tt with the long core

* start-up
xms3 NS VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well under 1 ua when running
xms2 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong sense, at 0.42/2 the loop rang near 16 MHz at 1.89 V and -40 C
* the kick returns to ENB, so it is dead while EN is low without a clamp on NS
xms1 PB NS ENB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit the overshoot

* threshold core
* its current is about a pmos threshold over xrt, so it falls with temperature where the constant-gm
* current rises, and the two shares are summed on VBS
xrt VDD TX VSS sky130_fd_pr__res_xhigh_po_0p69 l=48 $ about 140 kohm
xmt1 TY TX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its vsg is the drop on xrt
xmt2 TZ TY TX TX sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ returns the resistor current, own well
xmtn1 TY TZ VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtn2 TZ TZ VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xct VDD TY sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, dominant pole of the core's loop, which rang without it

* threshold start-up
xmtk3 TK VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well under 1 ua when running
xmtk2 TK TZ VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtk1 TY TK ENB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current sum
* seven quarters of the threshold core and three eighths of the constant-gm unit, the mix at which
* the ring's range holds from -40 to 125 C at every corner
xmct VBS TX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 m=7 mult=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt VBS PB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=7.58 ps=7.58
xmsc VBS VBNC SC VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmsum SC VBS VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the sinks below are 8 um wide, so they carry four thirds of the sum

* vbp output
* four ring units, so each W = 4 um unit carries the output current at a low vdsat
xmpo VOP VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpoc VBPD VBPC VOP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long as the core, its flicker is not filtered
* the diode node reaches the ring's gates through a 30 khz low-pass with the 12 pf on VBP, for the ripple and the core's noise
xrbp VBPD VBP VSS sky130_fd_pr__res_high_po w=0.69 l=935 $ 440 kohm

* disable clamps
xmoff_p VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds a node at rest
xmoff_n VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff_s VBS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff_t TY EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff_z TZ ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos cascode bias
xmp3 VBNC PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy
xmn4 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode puts vbnc near 1.3 v

* core cascode bias
* pcas sits within 0.3 v of VSS, too low for a current sink, so a long nmos switch returns the diode current
xmp4 PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 m=6 mult=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode tracks the cascode threshold
xmn3 PCAS EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 m=6 mult=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 3 kohm puts pcas near 0.1 v

* output cascode bias
* a cascode Vsg plus 0.3 v below VDD, near 0.3 v at tt, so every unit source keeps 0.3 v and its cascode the rest
xrpc VDD PCR VSS sky130_fd_pr__res_high_po w=0.69 l=55 $ 26 kohm
xmpc VBPC VBPC PCR VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of a ring cascode at its unit current, same body bias
xmnpc VBPC VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink

* output sinks
xmo1 OC1 VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sinks, long as the core
xmo1c IB_CP VBNC OC1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2 OC2 VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo2c IB_DAC VBNC OC2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3 OC3 VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the sum itself, which sets the v-to-i's gain
xmo3c IB_VI VBNC OC3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mid-supply reference
xrv1 VDD VREF VSS sky130_fd_pr__res_high_po w=0.69 l=85 $ 40 kohm a leg
xrv2 VREF NV VSS sky130_fd_pr__res_high_po w=0.69 l=85
xmvsw NV EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 % of a leg

* sink gates
* the output sinks take VBS through a 30 khz low-pass, for the ripple and the cores' noise
xrbn VBS VBNF VSS sky130_fd_pr__res_high_po w=0.69 l=1445 $ 680 kohm
xcbnf1 VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ four units, 6 pf and 1 pf of sink gates
xcbnf2 VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcbnf3 VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcbnf4 VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* filter bypass
* FAST shorts both filter resistors, so the outputs follow the core within a few hundred ns at start-up and after a band change
xmfbp_n VBPD FAST VBP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm against 12 pf, little charge on release
xmfbp_p VBPD FASTB VBP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfbn_n VBS FAST VBNF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfbn_p VBS FASTB VBNF VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
xcbp1 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9 $ two 4 pf in three units each, so VBP follows VDD at 10 mhz
xcbp2 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
xcbp3 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
xcbp4 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
xcbp5 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
xcbp6 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
xcbpc1 VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57 $ 7.4 pf in five units holds vbpc to VDD against the sink's ripple
xcbpc2 VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
xcbpc3 VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbpc4 VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbpc5 VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, because the core restores this node with only a third of its gm
xcref1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79 $ 5 pf in three units for the pump's return pulses
xcref2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
xcref3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79

.ends pll_bias
