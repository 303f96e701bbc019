.subckt pll_dac VDD VSS CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 IB_DAC VBPC IOUT

* mirror master
xmref IB_DAC IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=68 mult=68 $ 68 fingers 0.47/2.5, a 32-finger unit carries 10 uA*32/68

* cascode gate
* made here rather than taken from VBPC, because the weak-inversion cascodes need a lower gate for headroom
xmcopy nbias IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16 $ 16 fingers, half a unit
xmndio nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching the sink
xmnsnk vcas nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvc vcas vcas VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=1 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ holds the source drains 0.25 to 0.3 V below VDD

* binary-weighted unit cells
xmsrc9 src9 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=512 mult=512 $ units of 32 fingers, 37.6 um2 a unit
xmsrc8 src8 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=256 mult=256
xmsrc7 src7 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=128 mult=128
xmsrc6 src6 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=64 mult=64
xmsrc5 src5 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=32 mult=32

* binary fingers of the split unit
xmsrc4 src4 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16 $ unit finger
xmsrc3 src3 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=8 mult=8
xmsrc2 src2 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=4 mult=4
xmsrc1 src1 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=2 mult=2
xmsrc0 src0 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=2.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52

* cascodes
xmcas9 com9 vcas src9 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=256 mult=256 $ 16 fingers a unit, weak inversion for headroom
xmcas8 com8 vcas src8 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=128 mult=128
xmcas7 com7 vcas src7 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=64 mult=64
xmcas6 com6 vcas src6 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=32 mult=32
xmcas5 com5 vcas src5 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmcas4 com4 vcas src4 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=8 mult=8 $ the unit cascode finger
xmcas3 com3 vcas src3 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=4 mult=4
xmcas2 com2 vcas src2 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=2 mult=2
xmcas1 com1 vcas src1 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xmcas0 com0 vcas src0 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ one finger at half current

* steering pairs
* the off half dumps straight to VSS, where the switch's own Vsg holds com near the ring supply level
xmon9 IOUT bar9 com9 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tens of mV drop at 75 uA
xmoff9 VSS CODE9 com9 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon8 IOUT bar8 com8 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff8 VSS CODE8 com8 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmon7 IOUT bar7 com7 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff7 VSS CODE7 com7 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon6 IOUT bar6 com6 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff6 VSS CODE6 com6 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon5 IOUT bar5 com5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width from one unit down
xmoff5 VSS CODE5 com5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmon4 IOUT bar4 com4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff4 VSS CODE4 com4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon3 IOUT bar3 com3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff3 VSS CODE3 com3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon2 IOUT bar2 com2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff2 VSS CODE2 com2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon1 IOUT bar1 com1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff1 VSS CODE1 com1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon0 IOUT bar0 com0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff0 VSS CODE0 com0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code inverters
xmip9 bar9 CODE9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a few fF of switch gate
xmin9 bar9 CODE9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip8 bar8 CODE8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin8 bar8 CODE8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip7 bar7 CODE7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin7 bar7 CODE7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip6 bar6 CODE6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin6 bar6 CODE6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip5 bar5 CODE5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin5 bar5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip4 bar4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin4 bar4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip3 bar3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin3 bar3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip2 bar2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin2 bar2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip1 bar1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin1 bar1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip0 bar0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin0 bar0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling
* both gates must follow VDD at the ripple frequency
xcib VDD IB_DAC sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf
xcvc VDD vcas sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf

* wiring
cw_ib IB_DAC VSS 20f
cw_nbias nbias VSS 2f
cw_vcas vcas VSS 20f
cw_vbpc VBPC VSS 2f
cw_iout IOUT VSS 20f
cw_src9 src9 VSS 2f
cw_com9 com9 VSS 1f
cw_code9 CODE9 VSS 2f
cw_bar9 bar9 VSS 1f
cw_src8 src8 VSS 2f
cw_com8 com8 VSS 1f
cw_code8 CODE8 VSS 2f
cw_bar8 bar8 VSS 1f
cw_src7 src7 VSS 2f
cw_com7 com7 VSS 1f
cw_code7 CODE7 VSS 2f
cw_bar7 bar7 VSS 1f
cw_src6 src6 VSS 2f
cw_com6 com6 VSS 1f
cw_code6 CODE6 VSS 2f
cw_bar6 bar6 VSS 1f
cw_src5 src5 VSS 2f
cw_com5 com5 VSS 1f
cw_code5 CODE5 VSS 2f
cw_bar5 bar5 VSS 1f
cw_src4 src4 VSS 2f
cw_com4 com4 VSS 1f
cw_code4 CODE4 VSS 2f
cw_bar4 bar4 VSS 1f
cw_src3 src3 VSS 2f
cw_com3 com3 VSS 1f
cw_code3 CODE3 VSS 2f
cw_bar3 bar3 VSS 1f
cw_src2 src2 VSS 2f
cw_com2 com2 VSS 1f
cw_code2 CODE2 VSS 2f
cw_bar2 bar2 VSS 1f
cw_src1 src1 VSS 2f
cw_com1 com1 VSS 1f
cw_code1 CODE1 VSS 2f
cw_bar1 bar1 VSS 1f
cw_src0 src0 VSS 2f
cw_com0 com0 VSS 1f
cw_code0 CODE0 VSS 2f
cw_bar0 bar0 VSS 1f
.ends pll_dac
