.subckt pll_dac VDD VSS U31 U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 B4 B3 B2 B1 B0 IB_DAC VBPC IOUT

* mirror master
xmref IB_DAC IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=68 mult=68 $ 68 fingers, a 32-finger unit carries 10 uA*32/68

* cascode gate
* made here rather than taken from VBPC, because the weak-inversion cascodes need a lower gate for headroom
xmcopy nbias IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=16 mult=16 $ 16 fingers, half a unit
xmndio nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching the sink
xmnsnk vcas nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvc vcas vcas VDD VDD sky130_fd_pr__pfet_01v8 W=0.47 L=1 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ holds the source drains 0.25 to 0.3 V below VDD

* unary cells
* written in array order, four rows of eight from the top left, as in the map below of the thermometer
* index at each site (B for the binary cells). Cells 2j-1 and 2j sit point-symmetric about the centre of
* the array, so a linear gradient cancels at every even count.
*  15 27  7 19  3 23 11 31
*  29  9 21  1 17  5 25 13
*  14 26  6 18  2 22 10 30
*   B 12 24  4 20  8 28 16
* the off half of each pair dumps straight to VSS, where the switch's own Vsg holds com near the ring supply level
xmsrc_u15 src_u15 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32 $ 32 fingers, 150 um2 a unit, long for matching at the unary boundaries
xmcas_u15 com_u15 vcas src_u15 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16 $ 16 fingers a unit, weak inversion for headroom
xmon_u15 IOUT bar_u15 com_u15 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width at one unit
xmoff_u15 VSS U15 com_u15 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u15 bar_u15 U15 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a few fF of switch gate
xmin_u15 bar_u15 U15 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u27 src_u27 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u27 com_u27 vcas src_u27 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u27 IOUT bar_u27 com_u27 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u27 VSS U27 com_u27 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u27 bar_u27 U27 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u27 bar_u27 U27 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u7 src_u7 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u7 com_u7 vcas src_u7 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u7 IOUT bar_u7 com_u7 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u7 VSS U7 com_u7 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u7 bar_u7 U7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u7 bar_u7 U7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u19 src_u19 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u19 com_u19 vcas src_u19 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u19 IOUT bar_u19 com_u19 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u19 VSS U19 com_u19 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u19 bar_u19 U19 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u19 bar_u19 U19 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u3 src_u3 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u3 com_u3 vcas src_u3 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u3 IOUT bar_u3 com_u3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u3 VSS U3 com_u3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u3 bar_u3 U3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u3 bar_u3 U3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u23 src_u23 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u23 com_u23 vcas src_u23 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u23 IOUT bar_u23 com_u23 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u23 VSS U23 com_u23 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u23 bar_u23 U23 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u23 bar_u23 U23 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u11 src_u11 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u11 com_u11 vcas src_u11 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u11 IOUT bar_u11 com_u11 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u11 VSS U11 com_u11 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u11 bar_u11 U11 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u11 bar_u11 U11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u31 src_u31 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u31 com_u31 vcas src_u31 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u31 IOUT bar_u31 com_u31 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u31 VSS U31 com_u31 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u31 bar_u31 U31 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u31 bar_u31 U31 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u29 src_u29 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u29 com_u29 vcas src_u29 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u29 IOUT bar_u29 com_u29 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u29 VSS U29 com_u29 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u29 bar_u29 U29 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u29 bar_u29 U29 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u9 src_u9 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u9 com_u9 vcas src_u9 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u9 IOUT bar_u9 com_u9 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u9 VSS U9 com_u9 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u9 bar_u9 U9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u9 bar_u9 U9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u21 src_u21 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u21 com_u21 vcas src_u21 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u21 IOUT bar_u21 com_u21 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u21 VSS U21 com_u21 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u21 bar_u21 U21 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u21 bar_u21 U21 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u1 src_u1 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u1 com_u1 vcas src_u1 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u1 IOUT bar_u1 com_u1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u1 VSS U1 com_u1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u1 bar_u1 U1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u1 bar_u1 U1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u17 src_u17 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u17 com_u17 vcas src_u17 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u17 IOUT bar_u17 com_u17 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u17 VSS U17 com_u17 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u17 bar_u17 U17 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u17 bar_u17 U17 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u5 src_u5 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u5 com_u5 vcas src_u5 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u5 IOUT bar_u5 com_u5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u5 VSS U5 com_u5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u5 bar_u5 U5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u5 bar_u5 U5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u25 src_u25 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u25 com_u25 vcas src_u25 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u25 IOUT bar_u25 com_u25 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u25 VSS U25 com_u25 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u25 bar_u25 U25 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u25 bar_u25 U25 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u13 src_u13 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u13 com_u13 vcas src_u13 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u13 IOUT bar_u13 com_u13 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u13 VSS U13 com_u13 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u13 bar_u13 U13 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u13 bar_u13 U13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u14 src_u14 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u14 com_u14 vcas src_u14 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u14 IOUT bar_u14 com_u14 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u14 VSS U14 com_u14 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u14 bar_u14 U14 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u14 bar_u14 U14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u26 src_u26 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u26 com_u26 vcas src_u26 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u26 IOUT bar_u26 com_u26 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u26 VSS U26 com_u26 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u26 bar_u26 U26 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u26 bar_u26 U26 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u6 src_u6 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u6 com_u6 vcas src_u6 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u6 IOUT bar_u6 com_u6 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u6 VSS U6 com_u6 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u6 bar_u6 U6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u6 bar_u6 U6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u18 src_u18 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u18 com_u18 vcas src_u18 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u18 IOUT bar_u18 com_u18 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u18 VSS U18 com_u18 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u18 bar_u18 U18 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u18 bar_u18 U18 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u2 src_u2 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u2 com_u2 vcas src_u2 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u2 IOUT bar_u2 com_u2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u2 VSS U2 com_u2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u2 bar_u2 U2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u2 bar_u2 U2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u22 src_u22 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u22 com_u22 vcas src_u22 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u22 IOUT bar_u22 com_u22 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u22 VSS U22 com_u22 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u22 bar_u22 U22 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u22 bar_u22 U22 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u10 src_u10 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u10 com_u10 vcas src_u10 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u10 IOUT bar_u10 com_u10 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u10 VSS U10 com_u10 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u10 bar_u10 U10 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u10 bar_u10 U10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u30 src_u30 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u30 com_u30 vcas src_u30 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u30 IOUT bar_u30 com_u30 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u30 VSS U30 com_u30 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u30 bar_u30 U30 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u30 bar_u30 U30 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u12 src_u12 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u12 com_u12 vcas src_u12 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u12 IOUT bar_u12 com_u12 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u12 VSS U12 com_u12 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u12 bar_u12 U12 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u12 bar_u12 U12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u24 src_u24 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u24 com_u24 vcas src_u24 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u24 IOUT bar_u24 com_u24 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u24 VSS U24 com_u24 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u24 bar_u24 U24 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u24 bar_u24 U24 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u4 src_u4 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u4 com_u4 vcas src_u4 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u4 IOUT bar_u4 com_u4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u4 VSS U4 com_u4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u4 bar_u4 U4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u4 bar_u4 U4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u20 src_u20 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u20 com_u20 vcas src_u20 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u20 IOUT bar_u20 com_u20 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u20 VSS U20 com_u20 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u20 bar_u20 U20 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u20 bar_u20 U20 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u8 src_u8 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u8 com_u8 vcas src_u8 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u8 IOUT bar_u8 com_u8 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u8 VSS U8 com_u8 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u8 bar_u8 U8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u8 bar_u8 U8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u28 src_u28 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u28 com_u28 vcas src_u28 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u28 IOUT bar_u28 com_u28 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u28 VSS U28 com_u28 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u28 bar_u28 U28 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u28 bar_u28 U28 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc_u16 src_u16 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=32 mult=32
xmcas_u16 com_u16 vcas src_u16 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=16 mult=16
xmon_u16 IOUT bar_u16 com_u16 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_u16 VSS U16 com_u16 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip_u16 bar_u16 U16 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin_u16 bar_u16 U16 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* binary cells of the split unit
xmsrc4 src4 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=16 mult=16 $ 16 unit fingers
xmcas4 com4 vcas src4 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=8 mult=8 $ the unit cascode finger
xmon4 IOUT bar4 com4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xmoff4 VSS B4 com4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip4 bar4 B4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin4 bar4 B4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc3 src3 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=8 mult=8
xmcas3 com3 vcas src3 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=4 mult=4
xmon3 IOUT bar3 com3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff3 VSS B3 com3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip3 bar3 B3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin3 bar3 B3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc2 src2 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=4 mult=4
xmcas2 com2 vcas src2 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m=2 mult=2
xmon2 IOUT bar2 com2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff2 VSS B2 com2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip2 bar2 B2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin2 bar2 B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc1 src1 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 m=2 mult=2
xmcas1 com1 vcas src1 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xmon1 IOUT bar1 com1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff1 VSS B1 com1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip1 bar1 B1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin1 bar1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrc0 src0 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=0.94 L=5 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xmcas0 com0 vcas src0 VDD sky130_fd_pr__pfet_01v8 W=0.47 L=0.5 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ one finger at half current
xmon0 IOUT bar0 com0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff0 VSS B0 com0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip0 bar0 B0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin0 bar0 B0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
cw_src_u15 src_u15 VSS 2f
cw_com_u15 com_u15 VSS 1f
cw_u15 U15 VSS 2f
cw_bar_u15 bar_u15 VSS 1f
cw_src_u27 src_u27 VSS 2f
cw_com_u27 com_u27 VSS 1f
cw_u27 U27 VSS 2f
cw_bar_u27 bar_u27 VSS 1f
cw_src_u7 src_u7 VSS 2f
cw_com_u7 com_u7 VSS 1f
cw_u7 U7 VSS 2f
cw_bar_u7 bar_u7 VSS 1f
cw_src_u19 src_u19 VSS 2f
cw_com_u19 com_u19 VSS 1f
cw_u19 U19 VSS 2f
cw_bar_u19 bar_u19 VSS 1f
cw_src_u3 src_u3 VSS 2f
cw_com_u3 com_u3 VSS 1f
cw_u3 U3 VSS 2f
cw_bar_u3 bar_u3 VSS 1f
cw_src_u23 src_u23 VSS 2f
cw_com_u23 com_u23 VSS 1f
cw_u23 U23 VSS 2f
cw_bar_u23 bar_u23 VSS 1f
cw_src_u11 src_u11 VSS 2f
cw_com_u11 com_u11 VSS 1f
cw_u11 U11 VSS 2f
cw_bar_u11 bar_u11 VSS 1f
cw_src_u31 src_u31 VSS 2f
cw_com_u31 com_u31 VSS 1f
cw_u31 U31 VSS 2f
cw_bar_u31 bar_u31 VSS 1f
cw_src_u29 src_u29 VSS 2f
cw_com_u29 com_u29 VSS 1f
cw_u29 U29 VSS 2f
cw_bar_u29 bar_u29 VSS 1f
cw_src_u9 src_u9 VSS 2f
cw_com_u9 com_u9 VSS 1f
cw_u9 U9 VSS 2f
cw_bar_u9 bar_u9 VSS 1f
cw_src_u21 src_u21 VSS 2f
cw_com_u21 com_u21 VSS 1f
cw_u21 U21 VSS 2f
cw_bar_u21 bar_u21 VSS 1f
cw_src_u1 src_u1 VSS 2f
cw_com_u1 com_u1 VSS 1f
cw_u1 U1 VSS 2f
cw_bar_u1 bar_u1 VSS 1f
cw_src_u17 src_u17 VSS 2f
cw_com_u17 com_u17 VSS 1f
cw_u17 U17 VSS 2f
cw_bar_u17 bar_u17 VSS 1f
cw_src_u5 src_u5 VSS 2f
cw_com_u5 com_u5 VSS 1f
cw_u5 U5 VSS 2f
cw_bar_u5 bar_u5 VSS 1f
cw_src_u25 src_u25 VSS 2f
cw_com_u25 com_u25 VSS 1f
cw_u25 U25 VSS 2f
cw_bar_u25 bar_u25 VSS 1f
cw_src_u13 src_u13 VSS 2f
cw_com_u13 com_u13 VSS 1f
cw_u13 U13 VSS 2f
cw_bar_u13 bar_u13 VSS 1f
cw_src_u14 src_u14 VSS 2f
cw_com_u14 com_u14 VSS 1f
cw_u14 U14 VSS 2f
cw_bar_u14 bar_u14 VSS 1f
cw_src_u26 src_u26 VSS 2f
cw_com_u26 com_u26 VSS 1f
cw_u26 U26 VSS 2f
cw_bar_u26 bar_u26 VSS 1f
cw_src_u6 src_u6 VSS 2f
cw_com_u6 com_u6 VSS 1f
cw_u6 U6 VSS 2f
cw_bar_u6 bar_u6 VSS 1f
cw_src_u18 src_u18 VSS 2f
cw_com_u18 com_u18 VSS 1f
cw_u18 U18 VSS 2f
cw_bar_u18 bar_u18 VSS 1f
cw_src_u2 src_u2 VSS 2f
cw_com_u2 com_u2 VSS 1f
cw_u2 U2 VSS 2f
cw_bar_u2 bar_u2 VSS 1f
cw_src_u22 src_u22 VSS 2f
cw_com_u22 com_u22 VSS 1f
cw_u22 U22 VSS 2f
cw_bar_u22 bar_u22 VSS 1f
cw_src_u10 src_u10 VSS 2f
cw_com_u10 com_u10 VSS 1f
cw_u10 U10 VSS 2f
cw_bar_u10 bar_u10 VSS 1f
cw_src_u30 src_u30 VSS 2f
cw_com_u30 com_u30 VSS 1f
cw_u30 U30 VSS 2f
cw_bar_u30 bar_u30 VSS 1f
cw_src_u12 src_u12 VSS 2f
cw_com_u12 com_u12 VSS 1f
cw_u12 U12 VSS 2f
cw_bar_u12 bar_u12 VSS 1f
cw_src_u24 src_u24 VSS 2f
cw_com_u24 com_u24 VSS 1f
cw_u24 U24 VSS 2f
cw_bar_u24 bar_u24 VSS 1f
cw_src_u4 src_u4 VSS 2f
cw_com_u4 com_u4 VSS 1f
cw_u4 U4 VSS 2f
cw_bar_u4 bar_u4 VSS 1f
cw_src_u20 src_u20 VSS 2f
cw_com_u20 com_u20 VSS 1f
cw_u20 U20 VSS 2f
cw_bar_u20 bar_u20 VSS 1f
cw_src_u8 src_u8 VSS 2f
cw_com_u8 com_u8 VSS 1f
cw_u8 U8 VSS 2f
cw_bar_u8 bar_u8 VSS 1f
cw_src_u28 src_u28 VSS 2f
cw_com_u28 com_u28 VSS 1f
cw_u28 U28 VSS 2f
cw_bar_u28 bar_u28 VSS 1f
cw_src_u16 src_u16 VSS 2f
cw_com_u16 com_u16 VSS 1f
cw_u16 U16 VSS 2f
cw_bar_u16 bar_u16 VSS 1f
cw_src4 src4 VSS 2f
cw_com4 com4 VSS 1f
cw_b4 B4 VSS 2f
cw_bar4 bar4 VSS 1f
cw_src3 src3 VSS 2f
cw_com3 com3 VSS 1f
cw_b3 B3 VSS 2f
cw_bar3 bar3 VSS 1f
cw_src2 src2 VSS 2f
cw_com2 com2 VSS 1f
cw_b2 B2 VSS 2f
cw_bar2 bar2 VSS 1f
cw_src1 src1 VSS 2f
cw_com1 com1 VSS 1f
cw_b1 B1 VSS 2f
cw_bar1 bar1 VSS 1f
cw_src0 src0 VSS 2f
cw_com0 com0 VSS 1f
cw_b0 B0 VSS 2f
cw_bar0 bar0 VSS 1f
.ends pll_dac
