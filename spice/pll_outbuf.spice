.subckt pll_outbuf VDD VSS CK CKB EN OUT

* gate, kept small for the ring's restorer
xmg_n1 NG CK NGS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmg_n2 NGS EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmg_p1 NG CK VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmg_p2 NG EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* taper of about 3.5, then 5.6 into the load
xm1_n N1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1_p N1 NG VDD VDD sky130_fd_pr__pfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm2_n N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 m=2 mult=2 ad=0.652 as=0.652 pd=5.08 ps=5.08
xm2_p N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm3_n OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 m=4 mult=4 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ about 150 ohm into 0.5 pf
xm3_p OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2.6x the nfet evens out rise and fall

* copy of the gate on CKB, so the ring sees equal loads on both phases
xmd_n1 ND CKB NDS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd_n2 NDS EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd_p1 ND CKB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd_p2 ND EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wiring
cw_ck CK VSS 1f
cw_ckb CKB VSS 1f
cw_en EN VSS 1f
cw_ng NG VSS 0.5f
cw_ngs NGS VSS 0.3f
cw_nd ND VSS 8f $ stands in for the first inverter's input
cw_nds NDS VSS 0.3f
cw_n1 N1 VSS 1f
cw_n2 N2 VSS 2f
cw_out OUT VSS 3f

.ends pll_outbuf
