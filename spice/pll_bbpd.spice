.subckt pll_bbpd VDD VSS REF FB EARLY

* feedback edge and complement
* the first stage is drawn at l=0.2 so that the feedback path delay equals the latch aperture
* and the offset stays within a few ps at every corner; REF clocks the tail unbuffered because
* a buffer there puts about 85 ps of offset on the detector
xmnb1 fbb FB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w*l 0.2 um2, its delay mismatch dominated at w=0.5
xmpb1 fbb FB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for equal edges
xmnb2 fbd fbb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one pair gate
xmpb2 fbd fbb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strongarm latch, evaluates while REF is high
xmtail tail REF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fast turn-on, short aperture
xmin1 dp fbd tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 mV sigma over a 70 mV/ps input is 0.3 ps
xmin2 dn fbb tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx1 outn outp dp VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the pair for fast regeneration
xmnx2 outp outn dn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx1 outn outp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the high side only
xmpx2 outp outn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge, inner nodes too against memory
xmpc1 outn REF VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 10 ns to precharge, small for low load
xmpc2 outp REF VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpc3 dp REF VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpc4 dn REF VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nand hold latch
* narrowest gates, because their state-dependent input capacitance on outn and outp
* shows up as hysteresis (4 ps at w=1)
xmns1 EARLY outn ns VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmns2 ns late VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps1 EARLY outn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps2 EARLY late VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr1 late outp nr VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr2 nr EARLY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr1 late outp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr2 late EARLY VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
cw_ref REF VSS 2f
cw_fb FB VSS 2f
cw_fbb fbb VSS 2f
cw_fbd fbd VSS 2f
cw_tail tail VSS 1f
cw_dp dp VSS 0.5f
cw_dn dn VSS 0.5f
cw_outn outn VSS 1.5f
cw_outp outp VSS 1.5f
cw_ns ns VSS 0.3f
cw_nr nr VSS 0.3f
cw_early EARLY VSS 2f
cw_late late VSS 1f

.ends pll_bbpd
