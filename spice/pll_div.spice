.subckt pll_div VDD VSS CK SEL1 SEL0 EN Q

* first stage
* a1 = not(p5 and (SEL1 or (Q and (p3 or SEL0)))), a five-bit johnson count with one or two states skipped
* the clock device sits next to a1, so inputs that change in the high phase cannot share charge into a1
xmp1a a1 CK u1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ up to four high, 1.5x the shift stages
xmp1b u1 p5 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp1c m1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp1d u1 Q m1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp1e m2 p3 m1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp1f u1 SEL0 m2 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn1a a1 p5 k1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three high, 1.5x the shift stages
xmn1b k1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn1c k1 Q k2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn1d k2 p3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn1e k2 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp1g b1 CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum is ample at 800 MHz
xmn1f b1 a1 j1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b must fall before the output stage pulls a held high below 1.3 V
xmn1g j1 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1h p1 b1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-up, two stage inputs of load
xmn1h p1 CK h1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the precharged stage, limits the dip of a held high
xmn1i h1 b1 foot VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1r p1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset high, minimum

* shift stages
* sizes as in the first stage, the input pull-up two high at 0.84 and the pull-down 0.42
xmp2a u2 p1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2b a2 CK u2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2a a2 p1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2c b2 CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2b b2 a2 j2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c j2 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2d p2 b2 head VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2d p2 CK h2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2e h2 b2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2r p2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset low, minimum

xmp3a u3 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp3b a3 CK u3 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3a a3 p2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3c b3 CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3b b3 a3 j3 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3c j3 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3d p3 b3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3d p3 CK h3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn3e h3 b3 foot VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp3r p3 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmp4a u4 p3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp4b a4 CK u4 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4a a4 p3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4c b4 CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4b b4 a4 j4 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ faster b4, the output buffer passes any dip of p4
xmn4c j4 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp4d p4 b4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4d p4 CK h4 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ falling p4 is the timing edge, a little wider
xmn4e h4 b4 foot VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp4r p4 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmp5a u5 p4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp5b a5 CK u5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn5a a5 p4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5c b5 CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5b b5 a5 j5 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5c j5 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5d p5 b5 head VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn5d p5 CK h5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn5e h5 b5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn5r p5 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xmnq Q p4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two kit inverters and the route, about 20 fF
xmpq Q p4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reset
* EN low sets p1, p3 and p4 high and p2 and p5 low at once, a state on all three cycles with Q low,
* so the count is right from the first period even while the clock is stopped
* the footer and header open the output stacks while EN is low, so the reset devices never fight a running clock
xmne ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmpe ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnf foot EN VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared by three stages, one of which switches per edge
xmph head ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared by two stages

cw_ck CK VSS 4f
cw_q Q VSS 2f
cw_en EN VSS 1f
cw_enb ENB VSS 1.5f
cw_sel1 SEL1 VSS 1f
cw_sel0 SEL0 VSS 1f
cw_foot foot VSS 1.5f
cw_head head VSS 1.5f
cw_m1 m1 VSS 0.3f
cw_m2 m2 VSS 0.3f
cw_k1 k1 VSS 0.3f
cw_k2 k2 VSS 0.3f
cw_u1 u1 VSS 0.3f
cw_a1 a1 VSS 0.8f
cw_b1 b1 VSS 0.8f
cw_j1 j1 VSS 0.3f
cw_h1 h1 VSS 0.3f
cw_p1 p1 VSS 1f
cw_u2 u2 VSS 0.3f
cw_a2 a2 VSS 0.8f
cw_b2 b2 VSS 0.8f
cw_j2 j2 VSS 0.3f
cw_h2 h2 VSS 0.3f
cw_p2 p2 VSS 1f
cw_u3 u3 VSS 0.3f
cw_a3 a3 VSS 0.8f
cw_b3 b3 VSS 0.8f
cw_j3 j3 VSS 0.3f
cw_h3 h3 VSS 0.3f
cw_p3 p3 VSS 1f
cw_u4 u4 VSS 0.3f
cw_a4 a4 VSS 0.8f
cw_b4 b4 VSS 0.8f
cw_j4 j4 VSS 0.3f
cw_h4 h4 VSS 0.3f
cw_p4 p4 VSS 1f
cw_u5 u5 VSS 0.3f
cw_a5 a5 VSS 0.8f
cw_b5 b5 VSS 0.8f
cw_j5 j5 VSS 0.3f
cw_h5 h5 VSS 0.3f
cw_p5 p5 VSS 1f

.ends pll_div
