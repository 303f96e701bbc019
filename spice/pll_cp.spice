.subckt pll_cp VDD VSS UP UPB DN DNB EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_CP VREF VPROP

* input mirror
* a trim unit is 1.25 uA and the 10 uA input diode is eight units
xmpin IB_CP IB_CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ long for output resistance and matching

* trim dac
* the trimmed current is summed once near VSS and mirrored to both sides, so each bit needs one nmos switch and no inverter
xmpfix bias_n IB_CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xmpsrc0 dac0 IB_CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
xmpsrc1 dac1 IB_CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmpsrc2 dac2 IB_CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmpsrc3 dac3 IB_CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xmpsrc4 dac4 IB_CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xmpsrc5 dac5 IB_CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xmnsel0 dac0 TRIM0 bias_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1 $ one unit switch per unit source
xmnsel1 dac1 TRIM1 bias_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xmnsel2 dac2 TRIM2 bias_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xmnsel3 dac3 TRIM3 bias_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xmnsel4 dac4 TRIM4 bias_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xmnsel5 dac5 TRIM5 bias_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32

* output mirrors
* the outputs take 5/4 of the trimmed current, a pump unit of 1.5625 uA, so the 9:1 code range spans the ring's gain spread with N
xmnin bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ about 0.2 V overdrive at code 19
xmnsink sink_sum bias_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
xmncopy bias_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
xmpdiode bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=34 mult=34 $ wide, holds bias_p near bias_n for the copy
* the source is 0.6 % wider than its diode to make up for the lower drain voltages of the copy and the source
xmpsource source_sum bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=8.05 L=2 nf=1 ad=2.3345 as=2.3345 pd=16.68 ps=16.68 m=34 mult=34

* enable
xmpeninv en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmneninv en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpoff IB_CP EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 10 uA input with a small drop
xmnoff bias_n en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpoffp bias_p EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering
* idle current of both sides is steered into VREF rather than switched off. the sources stay at
* their operating point, and during a one-sided pulse the steered current offsets the filter current returning into VREF
xmpup VPROP UPB source_sum VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide, about 0.2 V drop at code 19 leaves the source saturated
xmpupoff VREF UP source_sum VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmndn VPROP DN sink_sum VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ under 0.1 V drop at code 19
xmndnoff VREF DNB sink_sum VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output dummies
* half-width devices on the complementary gates cancel the switches' channel charge at VPROP
xmpdummy VPROP UP VPROP VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmndummy VPROP DNB VPROP VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* proportional filter
xrfilter VPROP VREF VSS sky130_fd_pr__res_high_po w=0.69 l=24.33 $ 12 kOhm with the head
xcfilter VPROP VREF sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1 $ 0.74 pF

* wiring
cw_ib_cp IB_CP VSS 10f
cw_bias_n bias_n VSS 10f
cw_bias_p bias_p VSS 5f
cw_en_b en_b VSS 1f
cw_dac0 dac0 VSS 0.5f
cw_dac1 dac1 VSS 0.5f
cw_dac2 dac2 VSS 1f
cw_dac3 dac3 VSS 1f
cw_dac4 dac4 VSS 2f
cw_dac5 dac5 VSS 3f
cw_source_sum source_sum VSS 3f
cw_sink_sum sink_sum VSS 3f
cw_vprop VPROP VSS 3f

.ends pll_cp
