.subckt pll_pfd VDD VSS REF FB UP UPB DN DNB

* reference flip-flop
* the arm node is precharged only while REF is low, so a reset that ends with REF still high cannot fire UP again
xmpa1 ref_arm_top RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the precharge has half a period
xmpa2 ref_arm REF ref_arm_top VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna1 ref_arm RST VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ empties the arm node early in the reset
xmpa3 ref_hold ref_arm VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, sets the end of the reset
xmna2 ref_hold ref_arm ref_stack VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, sets the clock to output delay
xmna3 ref_stack REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback flip-flop
xmpb1 fb_arm_top RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the precharge has half a period
xmpb2 fb_arm FB fb_arm_top VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb1 fb_arm RST VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ empties the arm node early in the reset
xmpb3 fb_hold fb_arm VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, sets the end of the reset
xmnb2 fb_hold fb_arm fb_stack VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, sets the clock to output delay
xmnb3 fb_stack FB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset when both hold nodes are low
xmpr1 rst_top ref_hold VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up, sets the reset width
xmpr2 RST fb_hold rst_top VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnr1 RST ref_hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr2 RST fb_hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
* each complement is taken from its own output. its inverter has a strong nmos to bring the falling
* complement close to the rising output, which leaves it late on the other edge
xmpo1 UP ref_hold VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pump steering gates and the complement
xmno1 UP ref_hold VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpo2 UPB UP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno2 UPB UP VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold aligns the falling complement
xmpo3 DN fb_hold VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno3 DN fb_hold VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpo4 DNB DN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno4 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wiring
cw_ref_arm ref_arm VSS 1f
cw_ref_arm_top ref_arm_top VSS 0.5f
cw_ref_hold ref_hold VSS 2f
cw_ref_stack ref_stack VSS 0.5f
cw_fb_arm fb_arm VSS 1f
cw_fb_arm_top fb_arm_top VSS 0.5f
cw_fb_hold fb_hold VSS 2f
cw_fb_stack fb_stack VSS 0.5f
cw_rst_top rst_top VSS 0.5f
cw_rst RST VSS 2f
cw_up UP VSS 2f
cw_upb UPB VSS 2f
cw_dn DN VSS 2f
cw_dnb DNB VSS 2f

.ends pll_pfd
