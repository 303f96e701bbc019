.subckt pll_ring VDD VSS BAND2 BAND1 BAND0 IIN VBP VBPC CK CKB

* gate filter
* the VBP route has tens of fF to VSS, so the unit gates take it through a low-pass of their own to follow VDD at 10 MHz
xrg VBP vbpg VSS sky130_fd_pr__res_high_po_0p69 l=19.75 $ 10 kOhm, 0.12 us with the gates; 0.5 ps less ripple jitter than at 20 kOhm
xcg1 VDD vbpg sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 8 pF in eight units; at 4 pF the gates' wiring to their drains and ground cost 2 ps of ripple jitter at ff_cold
xcg2 VDD vbpg sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcg3 VDD vbpg sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcg4 VDD vbpg sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcg5 VDD vbpg sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcg6 VDD vbpg sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcg7 VDD vbpg sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcg8 VDD vbpg sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* base source
xpbase nbase vbpg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 $ 32 unit cells of 13.9 uA, wide for a low vdsat
xcbase IIN VBPC nbase VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=45 mult=45 $ the whole cascode array, for a low vds at the top code
xpspare VDD vbpg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13 $ spare base cells, off, keep the array and the gate load

* band bank
* each band's current is steered below a cascode that never switches, as in the dac, so its source
* stays in saturation and neither VBPC nor vbpg sees a switched gate
xpband0 nband0 vbpg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ 139 uA, two thirds of the dac span
xcband0 com0 VBPC nband0 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ unit cascode, as the base
xsi0 IIN swi0 com0 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ lvt at its shortest, wide because at 2 um its drop under the cascode cost 3 LSBs of band unit at ss_hot
xsd0 VSS swd0 com0 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ equal to the ring switch, so com moves little between the two
xpband1 nband1 vbpg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
xcband1 com1 VBPC nband1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
xsi1 IIN swi1 com1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
xsd1 VSS swd1 com1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
xpband2 nband2 vbpg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xcband2 com2 VBPC nband2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xsi2 IIN swi2 com2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xsd2 VSS swd2 com2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40

* switch drivers
* a switch gate falls at once but rises only through a pmos held by the other gate of its pair, so the
* outgoing switch opens after the incoming one conducts and com never floats
xib0 bandb0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, complement of the band line
xipb0 bandb0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni0 swi0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the switch within about a ns
xpi0 swi0 BAND0 hi0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens it slowly
xli0 hi0 swd0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ interlock, on once the dump switch is closed
xnd0 swd0 bandb0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd0 swd0 bandb0 hd0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xld0 hd0 swi0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib1 bandb1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xipb1 bandb1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni1 swi1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi1 swi1 BAND1 hi1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xli1 hi1 swd1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1 swd1 bandb1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 swd1 bandb1 hd1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xld1 hd1 swi1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib2 bandb2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xipb2 bandb2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni2 swi2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2 swi2 BAND2 hi2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xli2 hi2 swd2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd2 swd2 bandb2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 swd2 bandb2 hd2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xld2 hd2 swi2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring
* the pmos is kept at 0.18 um because at 0.3 um its threshold holds IIN above
* 1.25 V before the ring reaches 1 GHz
xrn1 ring2 ring1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ lvt holds IIN about 50 mV lower, 2x min length for flicker
xrp1 ring2 ring1 IIN IIN sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28 mult=28 $ wide enough for IIN under 1.25 V at 1.5 mA
xrn2 ring3 ring2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xrp2 ring3 ring2 IIN IIN sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28 mult=28
xrn3 ring1 ring3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xrp3 ring1 ring3 IIN IIN sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28 mult=28

* level restorer
* ring1 and ring2 are one stage apart, so the latch on shift1 and shift2 makes
* both halves switch together and centres the duty cycle
xln1 shift1 ring1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds shift low against the latch and the pmos, which the ring's top at IIN leaves partly on; at 1 um shift1 stuck at 0.5 V at ss_hot
xlp1 shift1 ring1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xln2 shift2 ring2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 shift2 ring2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xln3 dummy ring3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal load on the third node
xlp3 dummy ring3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

xkn1 shift2 shift1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ latch weaker than the shifters
xkp1 shift2 shift1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2 shift1 shift2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkp2 shift1 shift2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
xon1 CK shift1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 25 fF of divider and buffer input
xop1 CK shift1 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xon2 CKB shift2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xop2 CKB shift2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends pll_ring
