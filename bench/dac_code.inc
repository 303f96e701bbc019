.subckt dac_code VDD VSS C9 C8 C7 C6 C5 C4 C3 C2 C1 C0
+ U31 U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1
+ B4 B3 B2 B1 B0

* upper five bits as a count
* each bit ramps over the middle half of the rail, so the decode holds no jump for the time step to resolve
bcount count VSS v = 16*min(max(2*v(C9,VSS)/v(VDD,VSS) - 0.5, 0), 1)
+ + 8*min(max(2*v(C8,VSS)/v(VDD,VSS) - 0.5, 0), 1) + 4*min(max(2*v(C7,VSS)/v(VDD,VSS) - 0.5, 0), 1)
+ + 2*min(max(2*v(C6,VSS)/v(VDD,VSS) - 0.5, 0), 1) + min(max(2*v(C5,VSS)/v(VDD,VSS) - 0.5, 0), 1)

* thermometer lines, inverted ahead of the drivers
bu31 nu31 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 30, 0), 1))
bu30 nu30 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 29, 0), 1))
bu29 nu29 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 28, 0), 1))
bu28 nu28 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 27, 0), 1))
bu27 nu27 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 26, 0), 1))
bu26 nu26 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 25, 0), 1))
bu25 nu25 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 24, 0), 1))
bu24 nu24 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 23, 0), 1))
bu23 nu23 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 22, 0), 1))
bu22 nu22 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 21, 0), 1))
bu21 nu21 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 20, 0), 1))
bu20 nu20 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 19, 0), 1))
bu19 nu19 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 18, 0), 1))
bu18 nu18 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 17, 0), 1))
bu17 nu17 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 16, 0), 1))
bu16 nu16 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 15, 0), 1))
bu15 nu15 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 14, 0), 1))
bu14 nu14 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 13, 0), 1))
bu13 nu13 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 12, 0), 1))
bu12 nu12 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 11, 0), 1))
bu11 nu11 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 10, 0), 1))
bu10 nu10 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 9, 0), 1))
bu9 nu9 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 8, 0), 1))
bu8 nu8 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 7, 0), 1))
bu7 nu7 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 6, 0), 1))
bu6 nu6 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 5, 0), 1))
bu5 nu5 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 4, 0), 1))
bu4 nu4 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 3, 0), 1))
bu3 nu3 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 2, 0), 1))
bu2 nu2 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 1, 0), 1))
bu1 nu1 VSS v = v(VDD,VSS)*(1 - min(max(v(count,VSS) - 0, 0), 1))

* binary lines, inverted ahead of the drivers
bb4 nb4 VSS v = v(VDD,VSS) - v(C4,VSS)
bb3 nb3 VSS v = v(VDD,VSS) - v(C3,VSS)
bb2 nb2 VSS v = v(VDD,VSS) - v(C2,VSS)
bb1 nb1 VSS v = v(VDD,VSS) - v(C1,VSS)
bb0 nb0 VSS v = v(VDD,VSS) - v(C0,VSS)

* kit drivers
xdu31 nu31 VSS VSS VDD VDD U31 sky130_fd_sc_hd__inv_1
xdu30 nu30 VSS VSS VDD VDD U30 sky130_fd_sc_hd__inv_1
xdu29 nu29 VSS VSS VDD VDD U29 sky130_fd_sc_hd__inv_1
xdu28 nu28 VSS VSS VDD VDD U28 sky130_fd_sc_hd__inv_1
xdu27 nu27 VSS VSS VDD VDD U27 sky130_fd_sc_hd__inv_1
xdu26 nu26 VSS VSS VDD VDD U26 sky130_fd_sc_hd__inv_1
xdu25 nu25 VSS VSS VDD VDD U25 sky130_fd_sc_hd__inv_1
xdu24 nu24 VSS VSS VDD VDD U24 sky130_fd_sc_hd__inv_1
xdu23 nu23 VSS VSS VDD VDD U23 sky130_fd_sc_hd__inv_1
xdu22 nu22 VSS VSS VDD VDD U22 sky130_fd_sc_hd__inv_1
xdu21 nu21 VSS VSS VDD VDD U21 sky130_fd_sc_hd__inv_1
xdu20 nu20 VSS VSS VDD VDD U20 sky130_fd_sc_hd__inv_1
xdu19 nu19 VSS VSS VDD VDD U19 sky130_fd_sc_hd__inv_1
xdu18 nu18 VSS VSS VDD VDD U18 sky130_fd_sc_hd__inv_1
xdu17 nu17 VSS VSS VDD VDD U17 sky130_fd_sc_hd__inv_1
xdu16 nu16 VSS VSS VDD VDD U16 sky130_fd_sc_hd__inv_1
xdu15 nu15 VSS VSS VDD VDD U15 sky130_fd_sc_hd__inv_1
xdu14 nu14 VSS VSS VDD VDD U14 sky130_fd_sc_hd__inv_1
xdu13 nu13 VSS VSS VDD VDD U13 sky130_fd_sc_hd__inv_1
xdu12 nu12 VSS VSS VDD VDD U12 sky130_fd_sc_hd__inv_1
xdu11 nu11 VSS VSS VDD VDD U11 sky130_fd_sc_hd__inv_1
xdu10 nu10 VSS VSS VDD VDD U10 sky130_fd_sc_hd__inv_1
xdu9 nu9 VSS VSS VDD VDD U9 sky130_fd_sc_hd__inv_1
xdu8 nu8 VSS VSS VDD VDD U8 sky130_fd_sc_hd__inv_1
xdu7 nu7 VSS VSS VDD VDD U7 sky130_fd_sc_hd__inv_1
xdu6 nu6 VSS VSS VDD VDD U6 sky130_fd_sc_hd__inv_1
xdu5 nu5 VSS VSS VDD VDD U5 sky130_fd_sc_hd__inv_1
xdu4 nu4 VSS VSS VDD VDD U4 sky130_fd_sc_hd__inv_1
xdu3 nu3 VSS VSS VDD VDD U3 sky130_fd_sc_hd__inv_1
xdu2 nu2 VSS VSS VDD VDD U2 sky130_fd_sc_hd__inv_1
xdu1 nu1 VSS VSS VDD VDD U1 sky130_fd_sc_hd__inv_1
xdb4 nb4 VSS VSS VDD VDD B4 sky130_fd_sc_hd__inv_1
xdb3 nb3 VSS VSS VDD VDD B3 sky130_fd_sc_hd__inv_1
xdb2 nb2 VSS VSS VDD VDD B2 sky130_fd_sc_hd__inv_1
xdb1 nb1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__inv_1
xdb0 nb0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__inv_1
.ends dac_code
