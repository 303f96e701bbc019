.subckt pll_vi VDD VSS VPROP VREF IB_VI VBPC IOUT

* bias from IB_VI
xmbias IB_VI IB_VI VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so IB_VI sits above 0.6 V for the sink
xmcopy nbias IB_VI VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmndio nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion and long, the tail sits near 0.2 V
xmtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8.5 L=2 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 m=5 mult=5 $ 50 uA, 6% wider than 5x for its 0.2 V drain; times 4 bounds the output at 200 uA

* cascode gate
xmnsnk vcas nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmvc vcas vcas VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a cascode Vsg plus 0.3 V below VDD

* degenerated pair
xmpair1 drain1 VPROP deg1 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near weak inversion for the highest gm per uA
xmpair2 drain2 VREF deg2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrdeg1 deg1 tail VSS sky130_fd_pr__res_high_po w=2.85 l=6.6 $ 0.9 kohm, with 1/gm near 2 kohm sets 0.67 mA/V after the 1:4 mirror
xrdeg2 deg2 tail VSS sky130_fd_pr__res_high_po w=2.85 l=6.6

* output mirror, 1:4
xmload1 mid1 drain1 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ small to keep the mirror pole high
xmlcas1 drain1 vcas mid1 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica cascode, so both mirror halves see one drain voltage
xmload2 drain2 drain2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal drain voltages on both sides
xmout src drain1 VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 4x plus 4% for cascode drain feedback, 0.25 V saturation at 200 uA
xmcas IOUT vcas src VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low Vsg and 0.1 V saturation

* decoupling
* the source gates follow VDD and the tail gate VSS at the ripple frequency
xcib VDD IB_VI sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf
xcvc VDD vcas sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf
xcnb nbias VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf

* wiring
cw_ib IB_VI VSS 2f
cw_nbias nbias VSS 3f
cw_tail tail VSS 2f
cw_vcas vcas VSS 3f
cw_vprop VPROP VSS 5f
cw_vref VREF VSS 5f
cw_vbpc VBPC VSS 2f
cw_deg1 deg1 VSS 1f
cw_deg2 deg2 VSS 1f
cw_drain1 drain1 VSS 3f
cw_drain2 drain2 VSS 2f
cw_src src VSS 2f
cw_mid1 mid1 VSS 1f
cw_iout IOUT VSS 10f
.ends pll_vi
