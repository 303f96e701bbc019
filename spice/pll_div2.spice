.subckt pll_div2 VDD VSS CK CKB EN Q QB

* enable retiming
* EN arrives at any phase of CK, and a release in the first tens of ps of a high phase let a fall before b
* had evaluated, which put the first period about 100 ps off; EN is taken on the rising edge of CKB, so it
* reaches the input stage early in a low phase
xme1 e1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate of load
xme2 ea CKB e1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme3 ea EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme4 eb CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme5 eb ea e2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme6 e2 CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme7 enq eb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme8 enq CKB e3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme9 e3 eb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme10 ens enq VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xme11 ens enq VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input stage
* ens low holds a high, so the next high phase sets fb high and Q low
xmp1 n1 fb VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two high, recharges a within the low half cycle at 1.6 GHz
xmp2 a CK n1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 a fb n2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two high, a single stage input to discharge
xmn2 n2 ens VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp3 a ens VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a while disabled, minimum

* precharged stage
xmp4 b CK VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low half cycle at ss_hot
xmn3 b a n3 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two high, b falls well inside the high half cycle
xmn4 n3 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
xmp5 fb b VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ loads are the input stage and the buffer, about 5 fF
xmn5 fb CK n4 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two high, matches the pull-up
xmn6 n4 b VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* buffers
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
cw_ea ea VSS 0.5f
cw_eb eb VSS 0.5f
cw_enq enq VSS 0.5f
cw_ens ens VSS 1f
cw_q Q VSS 3f
cw_qb QB VSS 1f

.ends pll_div2
