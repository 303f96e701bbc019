.subckt pll_div2 VDD VSS CK CKB EN Q QB

* input stage
* EN low holds a high, so the next high phase sets fb high and Q low; disable and release are synchronous to CK
xmp1 n1 fb VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two high, recharges a within the low half cycle at 1.6 GHz
xmp2 a CK n1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 a fb n2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two high, a single stage input to discharge
xmn2 n2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp3 a EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a while disabled, minimum

* precharged stage
xmp4 b CK VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low half cycle at ss_hot
xmn3 b a n3 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two high, b falls well inside the high half cycle
xmn4 n3 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
xmp5 fb b VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ loads are the input stage and the buffer, about 5 fF
xmn5 fb CK n4 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two high, matches the pull-up
xmn6 n4 b VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* buffers
* CKB is not used inside, it stays on the port list to balance the ring's restorer
xmn7 Q fb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ divider clock, about 25 fF
xmp7 Q fb VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn8 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light complement, minimum
xmp8 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

cw_a a VSS 1f
cw_b b VSS 1f
cw_fb fb VSS 1.5f
cw_n1 n1 VSS 0.3f
cw_n2 n2 VSS 0.3f
cw_n3 n3 VSS 0.3f
cw_n4 n4 VSS 0.3f
cw_ck CK VSS 2f
cw_ckb CKB VSS 2f
cw_en EN VSS 1f
cw_q Q VSS 3f
cw_qb QB VSS 1f

.ends pll_div2
