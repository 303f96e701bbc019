# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic simulations at the corner named.

## pll_ring

- **Range and headroom at L = 0.3 um.** With both ring devices at twice the minimum length, every sizing that reached about 1.05 GHz at 1.4 mA held IIN at 1.27 to 1.30 V, above the 1.25 V that the DAC and V-to-I cascodes need. The PMOS threshold at 0.3 um sets IIN. Fix: NMOS at 0.3 um, PMOS at 0.18 um, width ratio about 3.5. The PMOS flicker noise that this adds is carried to the jitter budget.
- **Ring 15 % fast in early sizing.** The sizing deck had no junction areas. Fix: sizes set in the full bench with areas and loads.
- **A capacitor on IIN raised its voltage.** A stiffer virtual supply increases the crowbar current (1 pF added about 30 mV). Fix: no decoupling on IIN.
- **Band overlap of 21 % at ff_cold.** A resistor-fed bench bias with a fixed injected current spread the unit current by -12 % and +18 % while the injection stayed put. Fix: the bench takes the real pll_bias and injects from unit arrays on VBP, as the DAC and V-to-I track the same bias.
- **CK duty cycle of 57 to 62 %.** The restorer's input inverters tripped too low on the 0 to IIN swing. Fix: NMOS 1 um and PMOS 1.2 um, giving 47 to 57 % across corners.
- **Feed out of saturation at the top of the range.** With VBPC a diode 0.1 V above VSS, the cascodes set no drain voltage on the unit sources, so at IIN = 1.25 V the base cascode was in triode at tt and the base source too at ss_hot, and the feed showed 13 kOhm into IIN at tt and 1.8 kOhm at ss_hot. Fix: VBPC set a cascode Vsg and 0.3 V below VDD, unit sources of W = 4 um for a lower Vdsat, and an lvt NMOS in the ring, which holds IIN about 50 mV lower. The osc bench now gives 1.13 to 1.14 V at band 7 and code 1023, with 0.25 to 0.32 V on the base source and 0.25 to 0.50 V on its cascode (schematic, tt, ss_hot and ff_cold).
- **Lower IIN from lvt PMOS.** The pfet_01v8_lvt starts at L = 0.35 um, and at that length the ring ran 10 to 20 % slower for a given current, so IIN at 1.2 GHz came out no lower than with the 0.18 um pfet_01v8. With both ring devices lvt, the restorer stopped switching at ff_cold on a 0.73 to 0.9 V swing. Fix: lvt on the NMOS alone.
- **Range lost at two corner crossings (listed).** The osc bench at the crossings (crossings run on the blocks of commit 210f769, schematic) puts band 0 at code 0 at 822.7 MHz with ff devices at 1.71 V and 125 C, and at 872.4 MHz with ss devices, low resistors and capacitors, 1.71 V and 125 C, so N = 16 cannot reach 800 MHz there. The constant-gm bias scales every source with the resistor corner and with heat, and the whole curve moves with it, while the slow crossing keeps only 62 MHz above 1.0 GHz (1062 MHz with ss devices at 1.71 V and -40 C). A smaller base source would lower both ends together, so the range must widen instead, and this is left for the drawn ring, which runs slower.
- **A band hop kicked every source.** A band cell was turned off by pulling its cascode gate to VDD, so its source swung between saturation and triode, and the cascode that turned on took its gate charge from VBPC. A free-running transient at tt (the ring with the bias, DAC and V-to-I as the ripple testbench builds them, band and code lines through kit inverters, band 3 and code 991 to band 4 and code 296 on one edge with FAST high for 180 ns, schematic of commit d147e01, 1566 s of CPU) put VBPC up by 131 mV at the hop. FAST connects VBP to the bias's VBPD, whose cascode sits on VBPC, so VBP fell 7.0 mV, and vbpg was 4.9 mV low when FAST released. The ring then ran 15.5 MHz (1.5 %) above its 1016.7 MHz before the hop from 0.4 us after it and was still 13.5 MHz high at 1.35 us.
- **Attempt 1, each band source between two switched cascodes.** A second cascode in each cell led to a dump at VSS, and the gates of the pair were switched between VBPC and VDD through an interlock. The sources stayed in saturation, but every cell that switched now put a cascode's gate charge into VBPC. The same transient (1642 s of CPU) put VBPC up by 203 mV and VBP down by 19.7 mV during FAST and left vbpg 11.0 mV low, and the ring ran 39.7 MHz (3.9 %) high from 0.4 us and 35.3 MHz high at 1.3 us. The oscillator testbench was unchanged at tt (628.7 to 1323.8 MHz, overlap 34.0 %). Not taken.
- **Fix, steering below a fixed cascode.** Each band cascode now stays on VBPC, and the cell's current is steered below it by a pair of lvt pmos switches, one to IIN and one to VSS, as in the DAC. Their gates swing from rail to rail, driven from the band line and a complement made in the ring. A switch gate falls at once, but a rising gate waits through an interlock pmos for the other gate of its pair to fall, so the incoming switch conducts before the outgoing one opens. With switches of W = 2 um (an uncommitted first sizing) the same transient (897 s of CPU) moved vbpg by at most 0.09 mV, VBPC by 0.6 mV and VBP by 0.12 mV. The ring was within 0.04 MHz of its static frequency at band 4 and code 296 (1017.48 MHz from a 0.5 us run without the hop) 10 to 20 ns after the hop and within 0.4 MHz (about 3 LSBs) up to 0.5 us after it, and the current from VDD was 3.203 mA before and 3.205 mA after. At W = 2 um the on switch's drop took headroom from the cascode at ss_hot, and the hop testbench gave 14.5 LSBs there (680.5 LSBs a band unit at IIN = 1.15 V), against 11.6 before. The switches are therefore W = 4 um, which gives 3.6 / 12.7 / 6.8 LSBs at tt / ss_hot / ff_cold (signoff sim hop on commit 2962aa0). The oscillator testbench on the same commit gives 628.8 / 671.9 / 628.3 MHz at the bottom, 1325.0 / 1343.5 / 1369.2 MHz at the top and an overlap of 32.9 / 33.7 / 32.1 %.
- **Power of the dump.** The band cells that are off now draw their current from VDD into VSS. At band 3, the band in use at 1.0 GHz at tt, the same transient drew 0.40 mA more from VDD than the old ring (3.203 against 2.802 mA), which adds 0.72 mW to the loop's 5.19 mW. At band 0 the dump is 0.70 mA (1.26 mW).
- **Supply ripple worse with the steered cells (open).** The ripple testbench on commit 248097f (signoff sim ripple, schematic) gives 24.2 / 21.4 / 25.0 ps at tt / ss_hot / ff_cold, against 19.3 / 18.8 / 21.6 ps before, inside the 30 ps limit. An AC run with IIN held at 1.059 V (band 3, code 835, tt) gives 53.1 uA/V from VDD into IIN at 10 MHz against 44.0 uA/V for the old ring. With no junction areas on the switches it gives 47.8 uA/V, and with their bodies on com 49.0 uA/V, so most of the rise is the switches' and com nodes' junctions to the VDD well, which the on switches hang on IIN, and the rest is the off switches' gate overlap to VDD. Not yet fixed.
- **Static hop larger in frequency than in current (open).** The hop testbench holds IIN at fixed voltages and compares the feed's currents, and gives 3.4 to 3.6 LSBs at tt. The transient hop testbench's settled runs on either side of the 3 to 4 boundary at tt disagree by more: on the ring of commit d147e01 the ring ran at 1016.70 MHz at band 3 and code 991 and 1014.59 MHz at band 4 and code 296 (17.7 LSBs), and at 982.93 MHz at band 4 and code 32 against 985.23 MHz at band 3 and code 727 (19.3 LSBs), so the band unit in frequency is about 676 LSBs. On the steered ring a free-running run at band 3 and code 991 gave 1019.36 MHz against 1017.48 MHz at band 4 and code 296 (about 16 LSBs at 118 kHz an LSB). The ring's own draw moves IIN between the two settings, which the fixed-IIN testbench leaves out. The `band_hop` row therefore understates the step that the integral path must take up after a hop. Not yet resolved.
- **Range at the corner crossings unchanged.** The crossings run on commit 248097f gives band 0 at code 0 at 822.6 MHz at ff_hot_low and 872.4 MHz at ss_rc_low, and 1063 MHz at band 7, code 1023 at ss_cold, as before. No change to the ring alone was simulated to widen it.
- **Hop stall, range and supply ripple on a redraw not yet landed (open).** A redraw of the ring (commit d870868, not landed) takes the base from 45 to 17 units and the bands from 10, 20 and 40 to 14, 28 and 56 units of the same 115-unit array, the DAC's master from 68 to 49 fingers, a regular-threshold dump switch of W = 0.6 um and L = 0.18 um a unit that holds com at or above IIN, the ring switches' bodies on IIN in a well of their own, and DAC switch inverters at L = 4 um so the DAC's cells move with the band bank at a hop. On its extracted netlist the oscillator bench gave band 0 at code 0 and band 7 at code 1023 at 326.0 / 1289.1 MHz at tt, 368.2 / 1328.4 MHz at ss_hot, 313.2 / 1317.6 MHz at ff_cold, 483.5 / 1636.4 MHz at ss with low resistance and capacitance, hot, low supply, and 239.4 / 1043.5 MHz at ss cold, low supply, so the range held at both crossings. A short hop testbench that reads CK's time error from edge curves before the hop and after the bias bypass gave -33.6 / +19.0 ps at tt, -30.4 / +95.4 ps at ss_hot and +10.5 / -9.2 ps at ff_cold (up / down) against the stall's 2 to 4.7 ns on the drawn ring. The ripple testbench gave 25.88 / 30.41 / 27.97 ps at tt / ss_hot / ff_cold, against 22.0 ps at tt on its schematic before the DAC's inverters were lengthened and 22.4 ps at ss_hot after (ff_cold not run on that schematic), so the 30 ps row is missed at ss_hot and the redraw does not land. Removing the extracted coupling capacitors from IIN to the switch gates gave 30.32 ps at ss_hot, and those from IIN to VDD, VBPC, vbpg, nbase and the band sources 29.88 ps, so the wiring is not the main path. With the bias on its schematic and the redrawn ring extracted the testbench gave 28.81 ps at ss_hot (code 793 of band 4), and with the ring on its schematic and the bias extracted 24.24 ps (code 323), so the drawn ring's share rides on the higher code at which the slower extracted ring reaches 1.0 GHz. At the crossing ss with low resistance and capacitance the same testbench gave 56.84 ps, and at ss cold its band search failed. The hand-over attempts on the schematic before the DAC's inverters were lengthened (dummies on IIN, stronger drivers and interlocks, bodies on IIN) gave 22 to 474 ps late up and 3 to 265 ps off down at tt, and are recorded with the redraw.

## pll_bias

- **Core at zero current.** Two core drains were wired to a spare node, so neither diode was fed. Fix: the PMOS copy drives the VBN diode and the K = 4 NMOS drains VBP.
- **Slow start-up.** A strong kick (L = 0.5) overshot to twice the current and crept down for over 1 us, and a weak one crept up as slowly. Fix: kick at L = 1.5 with a weak sense device.
- **No sink can bias VBPC.** The unit PMOS needs its cascode gate near 0.1 V. Fix: a weak PMOS diode returned through a long NMOS switched by EN.
- **Cascode gate referred to VSS.** The VBPC diode near VSS left every unit source's drain voltage to IIN, so the feed had no cascode where the ring runs. Fix: VBPC from a replica cascode under a 30 kOhm res_high_po from VDD, fed by a unit sink and decoupled to VDD. The core keeps its own low cascode gate (PCAS), so its start-up is unchanged.
- **Outputs settle in 1.5 to 2.7 us after EN.** The low-passes on the sink gates and on VBP, which the supply rejection needs, slow the outputs: the bias bench at tt gives 1501 ns for IB_CP and 2568 ns for a unit PMOS source to come within 5 %, against 71 and 158 ns before, and 2004 and 2663 ns at ss_hot. Not fixed: the sequencer's reset phase of 100 reference cycles (2 us) is shorter than this, so the band search must wait longer or the filter resistors need a start-up bypass.
- **Core loaded by the filter's charging current.** With the 30 kHz filters the sink-gate capacitor charges from VBN through 680 kOhm for tens of microseconds after EN, and that current is taken from the core's own diode, so the core's current crept up by a quarter between 1 and 8 us (bias bench at tt, FAST held low). Fix: FAST shorts both filter resistors while the bias starts.
- **FAST released too early.** Shorted, the 7 pF of the sink-gate filter sits on VBN inside the core's regenerative loop, which then settles with a time constant of about 0.47 us. Released after 64 reference cycles, VBN was 8 mV short of its final value and IB_CP crept from 9.43 to 9.83 uA over the next 6.6 us through the filter. Fix: FAST for 190 cycles and a bias hold of 200, after which IB_CP is within 5 % 1.32 us after EN and moves by under 0.1 % when FAST drops (bias bench at tt, and a run of the same deck to 10 us).
- **Ring range lost at -40 and 125 C.** The ring's base, band and DAC currents were mirrored from the constant-gm core, whose current rises with heat and with the low resistor corner. At ss_hot and ff_cold the device and temperature effects cancel, but at the other ends of the temperature range they add. On the extracted ring and bias of commit e045db2 the oscillator bench (band 0 bounded by 3 ns) gave band 0 at code 0 and band 7 at code 1023 at 448.4 and 999.2 MHz at tt and -40 C, 801.9 and 1571.2 MHz at tt and 125 C, 365.3 and 824.4 MHz at ss, 1.71 V, -40 C and high resistance and capacitance, and 1053.3 and 2002.5 MHz at ff, 1.89 V, 125 C and low resistance and capacitance. The model's cold start on those rings (tt pump, detector and V-to-I) raised the calibration failure at N = 20, at N = 16, at N = 18 and 20, and at every N, in that order (`tests/cases/ring_start`). Fix: every output follows VBS, the sum of seven quarters of a threshold-referenced core, whose current falls with heat, and three eighths of the constant-gm unit. The sinks carry four thirds of the sum (13.8 uA at tt), and the band and DAC steps grow by the same factor. With 33 base units the osc bench on the extracted blocks of commit 45c41bf met every range, preset and cold-start row at -40 and 125 C at tt, ss_hot and ff_cold, but at ss with low resistance and capacitance, 1.89 V and 125 C (a scratch configuration) band 0 at code 96 ran at 812.3 MHz and the cold start failed at N = 16. With 32 base units it runs at 798.0 MHz there and every cold start locks, and at tt and -40 C the range is 577.6 to 1495.8 MHz where it was 448.4 to 999.2 MHz (extracted blocks of commit a11b001).
- **Sum with every unit at the sum's current.** In an earlier sizing of the same sum, not kept in the history, the sinks carried the sum itself and the base had 45 units. The range and the cold start held at every corner and temperature, but the ripple bench gave 34.74 ps at ss_hot. With the sinks at four thirds of the sum and 33 base units it gave 21.87 / 29.70 / 21.64 ps at tt / ss_hot / ff_cold, still 0.3 ps from the row at ss_hot. Fix: VBPC decoupled by 7.4 pF in five MIM units instead of 2 pF, which gave 23.51 ps at ss_hot in that tree and 23.06 ps on the extracted blocks of commit 45c41bf.
- **Threshold core rang.** Without a capacitor on TY the threshold core's two-stage loop oscillated after start-up. Fix: 1.8 pF from VDD to TY makes it the dominant pole. A weak start-up sense in the constant-gm core (0.42/2 um) then let that core ring near 16 MHz at 1.89 V and -40 C, and at 2/1 um it settles.

## pll_dac and pll_vi

- **No headroom with a resistor-derived cascode gate.** The PMOS threshold of about 1 V put the IB_DAC node near the bias sink's floor and left 0.17 V on the sources. Fix: an own cascode-gate generator, which leaves 0.26 to 0.31 V on the sources.
- **DNL of -1.8 LSB at 511 to 512 at ff_cold.** Devices written with nf = 32 and 32 parallel fingers differ by up to 5.7 % at the ss and ff corners, and the LSB cascodes had other geometry. Fix: every source, master and cascode written as W = 0.47 um fingers with m, which brings DNL under 0.01 LSB at all three corners.
- **Negative steps at the group boundaries under mismatch.** The five upper bits steered binary groups of 32 to 512 unit fingers, so at 255 to 256 and 511 to 512 one group took over from 255 or 511 fingers of the others, and 30 mismatch samples at tt gave a worst step of -1.96 LSB with 20 samples not monotonic. Fix: 31 unary cells of 32 fingers, each with its own source, cascode, switch pair and inverter, driven by a thermometer decode of the upper bits, beside binary cells of 16 to 1 fingers. A boundary now trades 32 fingers for 31. The kit divides a device's threshold sigma by sqrt(W L mult) while m repeats one draw, so every source and cascode is written with mult equal to m. The worst step of 30 samples is now -0.42 LSB (351 to 352), and 8 samples are still not monotonic. Fix: fingers of 0.94/5 um, four times the area at the same W/L, vsd and mirror ratio. With the earlier bias they gave +0.29 LSB at worst over the same seeds, but the fourfold gate load on IB_DAC delayed the DAC current after EN from 2.1 to 3.4 us to within 1 % (bias and DAC alone, tt), and the mismatch bench's band sweep met a false operating point in one sample (-0.93 mA at band 4). With the long-core bias and its 200-cycle hold the mismatch bench at tt gives a worst step of +0.39 LSB (sample 29), every sample monotonic, and no false operating point.
- **Code-step settling read off integration ringing.** Trapezoidal integration in the DAC bench's step run made the output current alternate by one to two LSBs between time steps to the end of the run, so the glitch and settling figures came from a numerical artefact. Fix: gear integration for the step. The binary DAC then gives -9.0 fC and 0.81 ns (against -8.8 fC and 0.72 ns before), and the segmented DAC -0.29 fC and 0.79 ns.
- **V-to-I rest current 80 uA, not 100 uA.** Drain mismatch of the 1:4 mirror at L = 0.5 and a tail at 0.21 V against its diode at 0.69 V. Fix: a replica cascode on the diode side, a wider and longer tail, and an output device of 4.16 times.
- **IB_VI node at 0.45 V,** below the bias sink's compliance. Fix: diode W = 8 um, which raises the node to 0.61 V.

## pll_pfd and pll_cp

- **Reset of 253 to 426 ps at tt.** A NOR, two delay inverters and minimum drivers into the pump's switch gates. Fix: no delay chain, a wider NOR pull-up and stronger output drivers, giving 117 ps.
- **Detector one cycle slipped in its bench.** The operating point left a precharged flip-flop in an ambiguous state. Fix: the benches start both hold nodes high by .ic, as a reset would.
- **Pump at code 38 instead of 26.** The TRIM pins were wired in reversed bit order. Fix: rewired as TRIM5 to TRIM0.
- **Pump at 102 uA and 5.4 uA with EN low.** Internal nodes named trim0 to trim5 were the same nets as the ports TRIM0 to TRIM5, because ngspice ignores case. Fix: renamed them.
- **Up current 1.3 % below down.** The NMOS copy and the PMOS source sat at lower drain voltages than their diodes. Fix: a wider PMOS diode and a source 0.6 % wider, leaving -1.4 % at worst at ff_cold.
- **Pump range short of the ring's gain spread.** The trim sets the pump to about 1/f_lsb, so a DAC gain spread of 41 to 245 kHz an LSB with N = 16 to 20 asks for 14 to 96 units, while the codes give 8 to 71 units and the clamp reaches 89. At 41 kHz and N = 20 calibration failed. Fix: the output mirrors take 5/4 of the trimmed current (a unit of 1.5625 uA), so the typical corner sits at code 19 and both ends of the spread fall inside the codes or the clamp.
- **Loop run near 30 minutes.** The first pump (51 transistors) and PFD (32) dominated the cost of a time step with the DAC and dividers. Fix: the trim current is built once near VSS and mirrored, with one switch per bit, and the PFD's outputs take one inverter each, giving 30 and 24 transistors.

## pll_div2 and pll_div

- **Divide-by-9 counted 8.** Charge sharing in the first flip-flop's complex gate pulled its dynamic node up while Q switched in the clock-high phase. Fix: the clock PMOS sits next to the dynamic node.
- **Held-high outputs dipped to 1.07 V on each clock rise.** The output stage pulled down until the precharged node fell. Fix: stronger precharged-stage NMOS and a weaker output-stage NMOS, leaving a 1.31 V dip at tt.
- **No four-flip-flop divide-by-8, 9 and 10 with single-stage gates.** An exhaustive search of next-state functions for inverting TSPC flip-flops found none with one output edge a period. Fix: a five-flip-flop Johnson counter with skip logic, at 79 transistors for both dividers.
- **Rated below the ring's reach.** The divider bench ran at a fixed 1.45 GHz, but at band 7, code 1023 and the V-to-I at its output limit the ring reaches 1414 MHz at tt, 1463 MHz at ss_hot and 1468 MHz at ff_cold, so the rating point is 1555 to 1614 MHz. Fix: the bench measures the ring at that point first and then clocks both dividers at 1.1 times its frequency. Both count /16, /18 and /20 without error there at all three corners (schematic).
- **Short first period after enable at ss_hot.** With the long-core bias the ring's highest frequency at ss_hot fell from 1464 to 1416 MHz, so the divider bench ran at 1558 MHz, and EN, released at 2 ns, then met the start of a CK high phase. Node a of the divide-by-2 fell before b had evaluated, and the first FB period came out about 100 ps long at /16, /18 and /20 (three count errors). Releases at 1.9, 2.1, 2.2 and 2.3 ns gave none, so the fault was a window of under 100 ps in every CK period. Fix: EN is retimed in a TSPC flop on the rising edge of CKB, so the divide-by-2 sees it change a few tens of ps into a low phase. Releases at 1.95, 1.98, 2.0, 2.02 and 2.05 ns at ss_hot now give no count error.

## pll_bbpd

- **Systematic offset of 90 ps at tt.** A two-inverter REF buffer (80 ps) plus the latch aperture, because a full-swing FB keeps the latch open until it regenerates. Fix: REF drives the tail and precharge directly, and the FB path delay is matched to the aperture.
- **Offset moved 5 ps with the time step.** Truncation error moved the latch's balance point. Fix: trtol = 1 in the bench, which matches a 2 ps maximum step within 0.4 ps.
- **Hysteresis of 4.4 ps.** The hold latch loads the StrongARM outputs by a state-dependent capacitance. Fix: minimum-width NAND gates, giving 1.8 ps.
- **Offset sigma of 3.85 ps.** A narrow first FB inverter (W = 0.5 um) has about 44 mV of threshold sigma, which dominated. Fix: W = 1 um, L = 0.2 um, giving 1.67 ps.
- **Offset taken on a faster edge than the loop's.** The 1.67 ps was measured with FB from a kit inv_2 into 5 fF, while in the loop FB comes from pll_div's 0.84/1.68 um output stage into about 25 fF. With FB from a running pll_div2 and pll_div at N = 20, REF from the 50 Ohm source and kit inverters, and both loaded by the PFD, the wire and the logic pin, 30 mismatch samples give a sigma of 2.43 ps and a mean of -8.5 ps at tt, 3.16 ps and -4.8 ps at ss_hot, and 2.01 ps and -16.5 ps at ff_cold (schematic). Fix: none in the block, which stays well inside 16.67 ps. The bench now drives and loads both inputs as the loop does.

## Logic

- **Reset never applied at time zero in co-simulation.** With RESET_N high at the operating point no negedge reaches the flip-flops, so the outputs stayed unknown. Fix: the co-simulation wrapper forces its own reset pulse at time zero.
- **d_cosim outputs are 0 at the operating point.** The model forces them there whatever the logic says. Fix: the transistor deck sets the control lines by .ic to the preset that the logic drives from the first step.
- **Lock flag late in the behavioural loop.** Starting two LSBs off at 3/256 LSB a cycle, the integrator takes about 171 cycles to catch up, and the balance test holds the flag until then. Fix: the transistor run presets the fractional code interpolated from its tuning runs.
- **Acquisition never ended on four reversals within 16 cycles.** In the logic bench's loop model the proportional path holds the time error within a few picoseconds, and the boosted integral then dithers with a period of about 18 cycles, so only two reversals fall in any 16 cycles. Fix: acquisition ends after four reversals, each within 32 cycles of the last.
- **Trim arithmetic of 4400 cells.** The first trim searched the pump's square root and the preset's quotient with parallel multipliers. Fix: the root steps the odd square by adders, the preset is a restoring division, and the gain search shifts one bit a cycle, all within the trim's own wait (about 170 cycles). The logic came down to 3026 cells.
- **Wrapper presets one cycle late.** The accumulator takes an override on the falling edge after the sequencer's, so after the wrapper's writes the code stayed at 512 until the first reference edge. Fix: the wrapper gives one more cycle of its own clock after resume or manual.
- **Pump request out of range at the low gain end.** With PUMP_SCALE fixed by code 26 at tt (34 units at 110 kHz an LSB, N = 20), the request at 41 kHz an LSB is 71.6 units at N = 16, 82.5 at N = 18 and 89.0 at N = 20, where the clamp ends at 88.75 units, so calibration fails at N = 20. Fix: the pump's unit grew by 5/4 (see pll_pfd and pll_cp), which puts the typical corner at code 19.
- **Pump code grew with N.** The trim's pump request was PUMP_SCALE sqrt(N (4 + m) 2^-k 959 / d), but the counted gain d is proportional to N f_lsb already, so N cancels when Kp²/Ki is held at 9 N fref and the extra factor raised the request by sqrt(N). Fix: r = PUMP_SCALE sqrt((4 + m) 2^-k 959 / d) with PUMP_SCALE = 56.38 from σ_t, fref, the V-to-I's transconductance, R and the 5/4 larger pump unit. In the logic testbench (Icarus, RTL) 41 kHz an LSB now asks for 62, 66 and 69 units at N = 16, 18 and 20 and 245 kHz an LSB for 10 to 11 units, all inside the range.

## Logic flow

- **Nine met3 spacing violations left by the router.** The pins on the right edge of the die sat on met3 within spacing of the via stack that joins the last met4 strap to the rails, and neither is moved by the router. Fix: CORE_MARGIN = 5 um, after which the route ends clean.
- **Crossing left without a bound.** The first constraints declared ref_clk and fb_clk asynchronous clock groups, which removes every path between them from timing, so nothing held the Gray count's bits together on their way to the synchroniser. Fix: both directions (the Gray count into the synchroniser, reset_n into the counter) are held to one fb period by set_max_delay without clock latency, with no hold check. The worst such path, fb_binary[11] into its first synchroniser register, has 8.78 ns of slack at the slow corner, and the worst setup slack of the block fell from +0.93 to +0.57 ns in the flow's new placement.
- **Hold slack of -0.03 ns at the fast corner.** With fb_clk timed at 125 MHz for the wider ring range, the routed logic of the clean-clone CI of commit 5aa6041 missed hold by 0.03 ns on the removal check of reset_n into registers.resume, through the reset's buffer tree. The repair after clock-tree synthesis had left those checks at +0.051 ns, its margin of 0.05 ns, and routing took the rest. Fix: a hold margin of 0.15 ns.

## Closed loop

- **Ring 15 % slow for the first 200 ns of every run.** The bias core's operating point was a half-started state, and the ring's 115 unit gates on VBP sat inside the core's slow loop. Fix: the core runs on its own node, VBP comes from a separate 40 uA output branch, and the VBN and VBPC decaps shrank to 0.5 pF. The bias bench now checks that the operating point equals the state after 2 us.
- **VBPC pumped 9 mV low by the running ring.** The ring's cascodes couple IIN's ripple into VBPC, whose generator was a single weak diode, so the ring settled 4 MHz slow over 200 ns. Fix: six diode and pull-down units, which hold VBPC within 1 mV from the first cycle.
- **Divider counting by 2 in the loop.** With EN high through the operating point, pll_div can start in one of its unwanted cycles, which only an EN pulse leaves. Fix: the loop bench starts the divider from the state that its reset leaves. The divider's own recovery from such a cycle is still open.
- **Tuning curve bent by a stuck bias.** ngspice's operating point fought the .ic that held each control driver's output against its input, ended true gmin stepping in a non-physical state with the bias off, and f(code) then looked bent by a factor of two. Fix: each logic output reaches its kit driver through the 20 kOhm output resistance of its register, and the .ic holds the driver's input, so the operating point converges without a fight. The bias nodes are also seeded with .nodeset from the bias block's own operating point.
- **Lone FB edge before the first REF edge.** The divider's first edge came 0.8 ns into the run, before any REF edge, so DN stayed on for a whole period and the loop started 1.6 ns out. Fix: the first REF edge is placed 0.5 ns ahead of the first FB edge.

- **Loop run over 30 minutes a corner.** The kit's transistor model carries a body-resistance network and drain and source resistances, so each of the loop's 365 transistors adds five internal nodes, and a time step costs about 15 us of CPU per transistor. At 50 steps a cycle the 6 us run took 46 minutes of CPU at tt with three corners running at once. Attempts: a slimmer pump and PFD (29 fewer transistors), two instead of five tuning runs, and KLU with bypass. A 40 ps step (25 a cycle) took 44 % fewer steps but saved only 19 % of the CPU over a 1.5 us run, because each step then took more Newton iterations, and it moved the static error from 7 to 33 ps, so the run stays at 20 ps. Without device bypass, and with the three corners run side by side beside other simulations, a 5.18 us run took 1107 s of CPU at tt, 1021 s at ss_hot and 1094 s at ff_cold (about 263,000 steps each), under the 30 minutes a corner, so the transistor loop runs whole and the two-run form is not built.
- **d_cosim halves the time step.** ngspice drops trtol to 1 when XSPICE devices are present, which doubled the time points with no gain in accuracy. Fix: xtrtol = 7 in the loop deck.
- **Locked error wandering 13 to 21 ps rms.** The loop deck ran with device bypass, which skips device evaluations whose terminal voltages moved little. In a noiseless locked run it made the REF-to-FB error wander 17.1 ps rms at tt against 1.45 ps without it, and it moved the tuning runs' ring frequency by 0.1 to 0.3 % with jumps of about 0.3 MHz between windows, so the presets came out 10 to 30 LSBs off at ss_hot and ff_cold. Fix: bypass is off in every deck that measures timing, the loop bench prints the wander about the mean over the settled cycles, and the project row `locked_wander` holds it at 4 ps rms.
- **Lock flag with no room after the phase step.** The 64-cycle windows ended at 1.29, 2.57, 3.85 and 5.13 us, so the step at 3.5 us fell inside the third window and the flag read at 6 us depended on the step's window. Fix: the window ends are taken from a short Icarus run of the same logic image, the step falls on the end of the second window, and the run ends one and a half cycles after the fifth, so two whole windows follow the step's window.
- **Tuning runs measured while the bias settled.** At ss_hot the ring drifted 0.6 MHz between 50 to 120 ns and 200 to 400 ns after start. Fix, in part: the preset runs measure from 500 to 600 ns. The filtered bias lines of the new feed still settle for microseconds once the ring runs, so the loop settles 1.5, 0.7 and 1.5 LSBs below the preset at tt, ss_hot and ff_cold (757.4 to 756.0 at tt) and walks there before the step. This is listed.
- **A loop whose feedback stops could pass.** REF edges without an FB edge were dropped before the last ten cycles were taken. Fix: the last ten REF edges of the run are judged, an edge without its FB edge fails the lock, and the lock flag is read at the end of the run.
- **Preset off by the pump's own offset.** Tuning runs with the pump off put the ring at 1.0 GHz with VPROP at VREF, but with the pump on the PFD and pump hold VPROP a few tenths of a millivolt away, so the integral path still had 2 to 4 LSBs to walk (about 35 ps of static error at first). Fix: the preset comes from runs of the loop deck closed by its proportional path alone, integral step at a thousandth of an LSB a cycle, and is interpolated to the code where the error equals the detector's offset from its own bench. The error bends with the code (-6.5 ps an LSB between codes 69 and 75 at tt, -3.9 between 63 and 69 on an earlier ring), so the interpolation uses the two codes nearest the target.
- **Accumulator still walking at ff_cold.** With the step at the end of the first window and the run ending after the fourth (5.18 us), ff_cold stayed unlocked: the code walked 1.5 LSBs down from the preset over the run while the errors stayed within 17 ps, and the decisions were 27 to 30 early out of 32 until 4.5 us, so the balance test held the flag low. The filtered bias lines settle over microseconds once the ring runs, which the 0.6 us tuning runs do not see. Fix: the step falls on the end of the second window and the run ends after the fifth (6.46 us), which costs a quarter more time steps.
- **Static error from ten cycles of a wandering error.** Fix: the static error and the wander are taken over every cycle from 32 cycles after the step to the end (at least 100), with the integral code's drift over that stretch printed beside them.
- **Loop deck half as slow again with the segmented DAC.** The 31 unary cells brought 156 more devices into the DAC, and a kit inverter on each of the 52 control lines another 104, so the tt run took 1609 s of CPU for 329,280 time steps against 1081 s for 329,460 with the binary DAC (development runs beside other simulations). Driving the lines from the bridges through 20 kOhm alone cut the tt run to 1459 s and ff_cold to 1565 s (CI run of 09782c1), with tuning errors within 0.15 ps of the driven deck, but it left the DAC lines with the edges of an RC rather than of a kit output stage. That variant was not taken at first, but with a kit driver on every line the tt run took 1957 s of CPU and the walking run 1853 s in the CI run of commit d60e8ff, past the 30 minutes a corner that the plan allows. Fix: only the lines that can switch in a run keep their kit drivers, the five binary lines and the thermometer line of the group within 16 LSBs of the preset, and the lines that hold still reach their blocks through the 20 kOhm alone. A 40 ns run at tt and code 861 put the ring's period 0.13 ps from the all-driven deck's.
- **Accumulator walking before the step.** With the earlier bias the tt run preset two LSBs high walked down at the full integral step past the preset run's code, and the preset run itself walked 1.4 LSBs. The sink-gate filter's charging current loaded the bias core (see pll_bias), so the core crept for microseconds once the ring ran. With the long core, the 30 kHz filters and FAST at start-up, the tt preset run holds within 0.4 LSB of its preset of 845.43 over 6.46 us, and the run preset two LSBs high walks down to the same code by 4.2 us and stays there.
- **Preset extrapolated along a bending error at ss_hot.** The model's trim put the first pair of tuning runs at codes 545 and 551, about 20 LSBs above the lock, and the third run at 530 still lay four LSBs from the target. The preset of 526.18 was extrapolated along the 530-to-545 slope of -7.3 ps an LSB, where the curve flattens to -5.3, and the loop walked down to about 524.0 by 3.7 us (CI run of 09782c1). Fix: further runs near the preset until one lies within 1.5 LSB of it, at most three. At ss_hot the runs at 526 and 525 put the preset at 524.70, and the loop settles at about 524.0 by 1.5 us and stays there (loop bench at ss_hot on the working tree of this change, 6.46 us, locked, static error -1.58 ps). The remaining 0.7 LSB is the detector: in the loop it balances with FB 1.6 ps ahead, against 4.7 ps in its own bench, and the difference is 1.4 ps at tt and 0.8 ps at ff_cold. This is listed.

## Budget

- **Kicked ring 12 % fast.** The kick source was a PULSE with zero width, which ngspice reads as a width of tstop, so the kick current stayed on after the first kick. Fix: a width of 1 fs, leaving a 10 ps triangle.
- **Kick steps still moving 2.6 ns after the kick.** A kick on a ring node that is high also charges IIN through the conducting PMOS, and IIN settles with the virtual-supply pole over a few nanoseconds. Fix: kicks 7.6 ns apart, each step taken over the edges from 5 ns after its kick.
- **Ring device noise counted against ground.** The PMOS drivers take their noise current from IIN, not from VSS, so weighting them by ring1's sensitivity alone gave 4815 rad²/s of white phase diffusion at tt. Fix: IIN gets its own kicks and the PMOS drivers are weighted by the difference of the two sensitivities, giving 743 rad²/s.
- **Attempt: random jitter 41.4 ps rms at tt against 12 ps (model estimate from schematic noise).** The bias generator's line alone is 40.8 ps (40.4 ps at ss_hot and 50.9 ps at ff_cold with the loop of tt). The flicker noise of the constant-gm core (mostly the W = 1 um, L = 1 um NMOS unit xmn1, then xmn2, xmp1 and xmp2) is mirrored about a hundredfold into the ring current, 2.2 nA/√Hz at 100 kHz, and the loop passes it near its 2 MHz crossover. The RC filters on VBP and the source gates (poles near 1 MHz) bring the first feed's 115 ps down to 41 ps but leave 100 kHz to 1 MHz. Still open: the line must drop by about 14 dB to meet 12 ps and 20 dB for the stretch, for example by a core of much larger devices or a filter pole near 10 kHz.
- **Attempt A, bias core at 16 times the area: random jitter 18.6 ps rms at tt (model estimate from schematic noise).** This was tried on a copy of the bias and not taken into the design yet, because it misses 12 ps on its own. xmn1, xmn2, xmp1 and xmp2 and their partners xmp3, xmno, xmnpc and xmo1 to xmo3 were drawn at four times W and L (NMOS 4 um by 4 um, PMOS 8 um by 4 um). xrs was shortened from l = 27.9 to 24.95 um, because the long devices alone dropped IB_CP from 9.91 to 8.09 uA. The bias line fell from 40.9 to 17.3 ps. The core's flicker fell by the expected 12 dB, but its white noise and that of xrs and xrbn stay, so the bias feed into IIN at 100 kHz fell only from 2.49 to 0.95 nA/√Hz. The bias bench gives IB_CP within 5 % 1.87 us after EN (1.50 us before) and the unit PMOS source 2.62 us (2.57 us), but the unit source runs at 8.93 uA against 9.43 uA. The osc bench gives 628.7 MHz, 1322.6 MHz and 33.1 % overlap (636.8 MHz, 1338.2 MHz and 32.3 % before), and the ripple bench 19.3 ps (21.4 ps before at band 3 and code 764), at band 4 and code 177 because the ring runs about 1.2 % slow.
- **Attempt B, gate-line filters near 30 kHz: random jitter 10.8 ps rms at tt (model estimate from schematic noise).** This was tried on a copy of the bias and not taken into the design yet, because the bias then settles over ten times slower than the sequencer's 2 us reset phase allows. xrbp went from 40 kOhm to 440 kOhm (l = 935 um) against the 12 pF on VBP, and xrbn from 100 kOhm to 2.4 MOhm (l = 5100 um) against the 2 pF on VBNF and its gates. The capacitors were kept. The feed noise bench counts the resistors' own thermal noise (0.13 nA/√Hz from xrbn and 0.09 nA/√Hz from xrbp into IIN at 100 kHz). The bias line fell to 8.6 ps and the feed at 100 kHz to 0.37 nA/√Hz, where xmn1's flicker and the unfiltered sinks xmo2, xmo3 and xmnpc now lead. The osc bench is unchanged at 636.8 MHz, 1338.2 MHz and 32.3 % overlap, and the ripple bench gives 21.2 ps. The bias bench, run to 50 us, puts IB_CP within 5 % 25.9 us after EN and the unit PMOS source 35.4 us after EN. The recovery after a band change goes through the same VBP filter, so it can be expected to slow by the same factor. A bypass of both resistors during start-up and band changes is needed before this can be used.
- **Attempts A and B together: random jitter 7.9 ps rms at tt (model estimate from schematic noise).** This was tried on a copy of the bias and not taken into the design yet, for the settling reason of attempt B. The bias line is 4.1 ps, which meets the 9 ps stretch. The osc bench gives 628.7 MHz, 1322.5 MHz and 33.1 % overlap, and the ripple bench 19.4 ps. The larger gates add to the filter capacitance, so IB_CP settles within 5 % 32.7 us after EN and the unit PMOS source 39.5 us after EN.
- **Detector window not timed at the crossing bias.** The complementary FB phases cross at 0.33 V at tt, where the sense amplifier's input pair barely conducts. With both inputs held there the latch outputs had not fallen by a quarter of VDD 5 ns after REF rose, and the pair's input-referred noise came to 1.57 ps a decision over a 46 ps window. Fix: the window is timed with FB settled high (46 ps at tt), and the pair's noise is taken with both inputs at mid-supply, where the charge balance is struck, which gives 0.017 ps a decision (model bench, tt).

## Model

- **Code wraps reported at every trim retry.** The bench reads the sequencer's state through the status register, and the DAC code follows the state by one reference cycle, so the jump from the trim's code 991 to the new preset was judged as a jump inside acquisition. Fix: the code-step and wrap assertions need three status samples in the same state.
- **Start error 0.8 ns off its setting.** The FB edge was placed as the pump turned on, while the code loaded with the presets had not yet reached the ring and the PFD was already pumping on the old phase. Fix: the edge is placed two reference edges later, and the PFD is held off until then, so the run starts from VPROP = VREF with the set error (500.0 ps for a 0.5 ns setting).
- **Drift ramp faster than the integral path.** The first drift case moved the ring by 60 MHz over 2000 cycles, 30 kHz a cycle against an integral step of about 1.3 kHz, so no loop could follow it. A later case drifted 6 % over 160,000 cycles. Fix: the drift case now heats the ring 1.41 times, the largest rise at fixed code between -40 and 125 C at the corner crossings, and back, over 389,471 to 486,839 cycles each way (N = 16 to 20), which asks at most 0.0068 codes a cycle of an integral step of 0.0137. The lock flag still drops for a window now and then while the ramp unbalances the decisions, so the case judges loss of lock, missing FB edges and the clamps, and prints the flag's drops.
- **The hop kick against the drift and the trim.** With the unsteered band cells' hop error in the model (+15.4 MHz decaying over 5 us, from the free-running transient at tt), the drift case held lock at N = 16, 18 and 20, but FB ran 0.73 to 1.25 ns ahead of REF after each hop. The same kick on the band changes of the search and the trim moved the trim's choice (m 0, k 8 instead of m 3, k 9 at N = 18 and 20), stretched cold starts from 36.8 to 39.5 us to 42.0 to 67.7 us, and in the case with 41 kHz an LSB at N = 20 asked for a pump current above the top pump code, a calibration failure (logic bench at commit a600b77, model). With the steered cells' error (+0.28 MHz up, +0.22 MHz down) the bench has no failure and the worst error within 1000 cycles of a hop is 51.1 ps (logic bench on commit 2f70c7e, model).
- **Target at code 1023.5 held short of the clamp.** The pump's static share (the detector's 8 ps offset moves the balance point, so UP and DN pulses differ in width) held VPROP 0.25 mV above VREF, worth about one LSB, and the accumulator settled at 1022.4. Fix: the case runs with zero detector offset and counts the pump's remaining share into the target.
- **Missing FB edge not seen by the lock detector (listed miss).** The tristate PFD answers a missing edge by slipping a whole cycle, with the ring 74 MHz fast for about eight cycles, so the window count is exact again unless the slip straddles a window end. An edge removed 250 cycles after lock raised loss of lock 7 cycles later and the loop locked again 32.9 us after that; one removed 200 cycles after lock was never seen (bench `logic`, model).
- **Delta-sigma steps of two LSBs in tracking (listed miss).** While the accumulator falls through an integer with the carry set, the first-order delta-sigma output moves by two (for example 465 to 463), which the assertion that the code moves by at most one a cycle counts. Seen only while the ring drifts (bench `logic`, drift cases, model).
- **Drift of +6.2 % after a retried calibration clamps the code (listed miss).** Calibrated at -40 C and 1.71 V for 1.0 GHz, the search keeps band 3, the trim retries in band 4 and presets code 334. The ring then runs 6.2 % faster hot at 1.89 V, which needs about 530 LSBs, so the code reaches 0, loss of lock is raised and the loop calibrates again (bench `logic`, N = 20, model). This is the review's case 10.
- **Pump out of range at 41 kHz an LSB (listed miss).** At the low end of the ring's gain spread the pump that holds the zero at a ninth of crossover is 79 units at N = 16 and 89 at N = 20, against 71 at code 63, so no code comes within 10 % of it (bench `logic`, model).
- **Pump codes 20 % low at every gain (listed miss).** The trim's pump scale takes a pump unit of 1.5532 uA, while the pump bench gives 1.2426 uA a unit, so every pump code comes out 1.25 times too small (at tt, N = 20: code 17, 25.4 units, against 31.7). The fix is the scale in the trim arithmetic (bench `logic`, model).
- **Model bench timed out at ff_cold.** With its noise runs for the detector and the output buffer the bench took 22 minutes at ff_cold in the CI run of commit d60e8ff, and in the run of commit 3cb4c04, which shared the machine with the end of that run and with two layout runs, it passed its 30-minute time-out, so phase_margin, jitter and lock_time had no ff_cold value there, and the planted fault that phase_margin judges could not be judged. Fix: a 60-minute time-out, as the loop bench has its own.

## Supply rejection

Figures are dj_pp_ps of the ripple bench (20 mV peak-to-peak at 10 MHz on VDD, ring free-running at 1.0 GHz) on the schematic, unless another run is named.

- **Attempt 1, cascoded feed alone: 36.0 ps at tt.** A run with the ripple on the feed alone gave 34.3 ps and on the restorer, buffer and dividers alone 8.6 ps, over three ripple periods. VBN moves by about 2 % of the ripple, and every sink driven from it (the VBP diode, the VBPC replica, the DAC and V-to-I references) turned that into gate ripple against VDD. An AC run with IIN held at 1.06 V gave 85 uA/V from the ring's sources at 10 MHz, 17 uA/V from the DAC and 31 uA/V from the V-to-I. Fix: the output sinks take VBN through a 100 kOhm and 2 pF low-pass, VBP gets 40 kOhm from its diode and 8 pF to VDD, VBPC 2 pF to VDD, and the DAC and V-to-I gates get their own decoupling, which brings the three to 26.5, 11 and 15 uA/V.
- **Attempt 2, with the filtered bias: 18.3 ps at tt, 16.5 ps at ss_hot and 18.0 ps at ff_cold.** The bench then lacked the top level's wire loads between the blocks.
- **Attempt 3, with the top level's wire loads: 25.4 ps at tt, 21.5 ps at ss_hot and 27.0 ps at ff_cold.** The 30 fF on the VBP route to VSS divides against the VBP decoupling, and an AC run put the ring's sources back at 43 uA/V. Fix: the unit gates in the ring take VBP through 20 kOhm with 4 pF to VDD of their own, which gave 23.5 uA/V.
- **Attempt 4, with the ring's gate filter: 21.4 ps at tt, 18.1 ps at ss_hot and 22.1 ps at ff_cold.** This meets the 30 ps limit and misses the 15 ps stretch row.
- **Attempt 5, unit sources and cascodes at W = 8 um and 25 kOhm under VBPC: 25.2 ps at ff_cold.** At half the current density the cascodes at band 7, code 1023 and 1.16 V on IIN gain headroom at ss_hot (Vds against the model's Vdsat 0.31/0.23 V on the source and 0.24/0.18 V on the cascode, against 0.32/0.32 V and 0.23/0.24 V at W = 4 um), but the sources' higher gm per current turns the remaining gate ripple into more current. Not taken: the W = 4 um units stay, and at ss_hot the base cell still gives 42 kOhm into IIN at 1.14 V, against 1.8 kOhm before.
- **Split at tt, attempt 4's design.** A run of the split deck (ripple bench's band 3 and code 764) gave 19.9 ps with the ripple on the ring's pin, bias, DAC and V-to-I, 6.8 ps with it on the dividers and output buffer, and 4.0 ps with no ripple, where the remainder is the slow settling of the filtered bias over the window. The restorer sits on the ring's pin, so this deck counts it with the feed. A scratch copy of the ring with the restorer and output drivers on the clean supply gave 19.7 ps for the sources, bias, DAC and V-to-I alone and 8.5 ps for the restorer, dividers and buffer alone.
- **Slow recovery after a band change.** The RC filters on VBP hold the charge that a band cell's source gate takes when it turns on. Stepping from band 3 to band 4 at tt (attempt 4's design, mid code), the ring ran 1.0 % above its final frequency of about 1052 MHz 250 to 450 ns after the step and still 0.3 % above it 1.4 us after the step. The band search's 128-cycle count sees an error of a few MHz, under a tenth of a band step.

## DAC and band bank under mismatch

- **Whole groups drawn as one finger.** The kit's mismatch term scales with 1/sqrt(l w mult), and ngspice's m= on a kit instance leaves mult at 1, so every m= group carries the mismatch of a single finger. In the mismatch bench (30 samples, schematic, tt) every sample then has a falling DAC step, worst -51.9 LSB and most often at 511 to 512, and the least band overlap falls to 11.5 % (5 samples under 20 %). Fix: write mult= equal to m= on every kit device that has m=. A copy of the netlists with that change (10 samples) gives worst steps of -1.96 to +0.59 LSB and overlaps of 25.0 to 34.2 %.
- **Binary MSB groups not monotonic.** With mult= set, 6 of 10 samples still have a falling step (three at 511 to 512, one each at 255 to 256, 159 to 160 and 383 to 384), because a binary group against the 31 LSBs and all smaller groups differs by about 2 LSB sigma at the MSB. Fix: the thermometer decode of 31 unary cells, which leaves one unit of about 0.4 LSB sigma at each MSB step.

## Cost of the checks

- **Transient hop testbench too slow for CI.** The free-running ring with the bias, DAC, V-to-I and the loop's loads costs about 11.6 ms of CPU a time point at about 4.2 Newton iterations, so the two hops of 5.3 us each at 50 steps a cycle take about 3050 s of CPU each, and a corner about 6800 s at tt (a 1 us trial at ss_hot suggests 9000 s). Three corners would add 5 to 6 CPU hours to a CI of 240 CPU minutes. Not fixed: the testbench runs outside CI as `make hop-settle`, and its row is listed.
- **CI over 240 CPU minutes, attempt 1.** The quiet CI of commit 09782c1 took 435 CPU minutes. Measured at tt on a loaded machine, the model bench spent 1270 s in characterisation (osc 811 s, bbpd 137 s, char_ring 185 s) and 1560 s of its noise runs in the three impulse-sensitivity transients (643, 661 and 253 s), against about 3 s for each of the 24 ring noise points. The ripple testbench took over 1500 s at tt, and one mismatch sample 386 s. Each alterparam with a reset reloaded the kit's models (about 6 s of CPU a reset on the ring decks, 192 resets in the pump characterisation). Changes: lines set by alter without a reset, free-running rings read from 10 ns instead of 25 to 30 ns (the ring settles within 10 ns of its start, and its frequency over 10 to 150 ns moves by 0.05 MHz), the ripple tone over two ripple periods after 50 ns, 16 ring and 12 supply kicks instead of 32 and 16, and 8 periods in the mismatch testbench's ring runs. The characterisation's frequencies moved by at most 0.08 MHz and the pump currents not at all (tt). The result is in the README's cost section.

- **CI timed out, attempt 2.** The CI of commit e6cf226 did not finish within its 120 minutes. Measured at tt on the tree of that commit: the loop and model benches each characterised the corner (1563 and 1728 s of CPU, osc 744 to 855 s, bbpd 329 to 381 s), the hop bench reloaded the kit at each of its 126 resets (360 s), a mismatch sample cost about 290 s quiet (the 72 DAC-code operating points 142 s of it), a detector sample 24 transients of 25 ns (about 160 s loaded), the ripple bench 1653 s, and the tt loop 1551 s of tuning before a main run and a walking run. Changes: block and noise runs kept in a store keyed by the deck's own lines and the subcircuits it reaches, so the two benches characterise a corner once and a planted fault reruns only the decks that it touches; the hop bench sets its lines by alter (the same 42 band units, 88 s loaded); the mismatch bench takes its codes and bands by dc sweeps with a raised operating-point iteration limit and ends its ring runs at 26 ns (about 129 s a sample loaded, every figure within 0.001 LSB and 0.003 percentage points on two samples); the detector bench finds each flip by regula falsi in 7 to 12 transients in place of 24 (65 to 84 s a nominal run on a loaded machine, offsets within 0.053 ps and hysteresis within 0.15 ps at the three corners); the ripple bench finds its band by bisection and runs the rippled ring at 100 steps a cycle to 255 ns (740 s at tt, figures within 0.13 ps, and the planted decoupling fault still gives 775.6 ps); the loop runs in the specification's two-run form. Not fixed in full: the oscillator deck, the impulse-sensitivity transients and the ripple deck still carry most of the cost, and the CI stays over 240 CPU minutes (listed).
- **CPU seconds rise with the machine's load.** With twelve simulations on eight cores, a run's CPU seconds rose up to four times over a quiet run: the tt loop's first tuning run took over 600 s against about 150 s, and its main run passed its guard of 5400 CPU seconds against 1439 s quiet. A guard set at twice the quiet cost therefore fails a run on a loaded machine. Fix: the CPU guards stand at several times a run's loaded cost (3600 s for a characterisation deck, 14400 s for the whole transistor loop), and they serve against a hang only.
- **Two-run form at ss_hot, first attempt.** The pump's balance was read from the cycles within 30 ps of the detector's offset, and at ss_hot fewer than three cycles fell there; the ten-cycle transistor run's last charge window also ended past the run's last time point, since the deck prints its stop time to six digits. Fix: the four cycles nearest the offset, which must lie on both sides of it within 50 ps, and the charge window held inside the run.
- **Noise decks stopped under KLU.** With KLU named for every simulation, the detector and output buffer noise decks stopped with "Noise simulation is not (yet) supported with 'option KLU'", so the model bench failed at every corner. Fix: both decks name Sparse, as the ring and feed noise decks already did; the AC analyses of the pump, ring and V-to-I decks run under KLU with the same figures (tt).
- **Output buffer noise deck at ff_cold.** In the kit's hspice mode each point of a dc sweep is solved from the start, and at ff_cold every point of the four 1 mV trip sweeps fell back to gmin stepping (389 s of CPU against 12 to 17 s at the other corners). Fix: each trip is found on a 20 mV grid and then on the 1 mV grid around it, which gives the same trip voltages and noise files at ff_cold in 25 s.
- **CI over 240 CPU minutes, attempt 3.** The quiet clean-clone CI of commit 6b61672 took 69.2 minutes and 439 CPU minutes. Eight copies of one mismatch sample run at once on the eight cores cost 1.31 times the CPU of one run alone, and four at once 1.03 times, so the sign-off's own parallelism, with the loop and model benches each running two simulations, raised the CPU figure by about a third. Changes: every simulation solves with KLU (the oscillator deck at tt took 313 in place of 413 s with the same frequencies); the oscillator bench runs through the run store, so each corner's deck runs once instead of twice; the oscillator, ring, PFD and DAC decks stop soon after the periods they read (the oscillator deck 41 to 43 % cheaper loaded, the ring deck 31 to 51 %, the PFD deck 56 to 65 %, frequencies within 0.11 MHz and PFD times within 0.007 ps, and two old mis-read crossings of a few ps corrected); the impulse-sensitivity deck set its static code and band lines from ideal levels behind a kit inverter's output resistance and capacitance at tt (30 % less CPU), which was taken back because it put ideal sources between the logic and the DAC with one corner's impedance at every corner; the ripple bench walks from band 3, fits the code from one run and steps the rippled run at 14 ps (26 to 29 % less CPU, dj_pp_ps within 0.17 ps, the planted decoupling fault still 775 and 892 ps); the divider bench reads its ring from 20 ns in a 40 ns run and ends its divider run after the last edge it reads (37 to 43 % less CPU, count errors still 0); the sign-off runs one simulation for every two cores. Not changed: the detector bench, whose search already resolves its offset only to its own 0.1 ps bracket (KLU alone moved some offsets by up to 0.14 ps), and the mismatch samples. Result: a quiet clean-clone CI of these changes, on a tree not kept in the history, took 64.1 minutes and 258.8 CPU-minutes, with every row and fault as before, and the 30 mismatch samples, at about 150 s each in the kit's hspice mode, were the largest item. Fix: the mismatch bench reads four ring periods and stops each run about a nanosecond after them (band overlap within 0.011 points and DAC steps within 1e-7 LSB on four samples), and the model is verilated once for each set of sources. With it the same machine's quiet clean-clone CI took 52.5 minutes and 203.2 CPU-minutes (again a tree not kept), and the quiet clean-clone CI of commit 1613d59, which holds every change above, took 35.5 minutes and 142.6 CPU-minutes on a later day's machine, where the settling run at tt took 127 s of CPU against 199 s, with every figure the same.
- **Transient hop testbench out of memory.** The hop runs keep every time point of their 5.3 us transients, about 5 GB a run near the end, and six of them side by side on a 24 GB machine lost the ss_hot up run to the kernel's out-of-memory killer at 4.2 us. Not fixed: the runs outside CI are made at most four at a time. The ss_hot up run, made again alone, took 23 minutes for its 5.31 us at 4.6 GB and gave 4.53 LSBs, against 17, with its LSB taken from a separate 400 ns run of the band above at code 32.
- **CI over 60 minutes and 240 CPU minutes with the blocks drawn, attempt 4.** The quiet clean-clone CI of commit 09ca478, the first with the drawn ring and bias in every bench, took 74.5 minutes and 272.5 CPU minutes (4468.6 s of wall time, 16347 s of CPU). Its specification check took 3388 s: the chain at ff_cold from the oscillator deck (619 s of CPU) through the noise runs (1129 s) to the transistor run (294 s) filled the first 28 minutes, and the 30 mismatch samples most of the rest. In that commit the ripple bench ran through the run store, so that the ring configuration took the loop's runs, and the planted decoupling fault then ran the command's three corners one after another (about 16 minutes), where a deck bench's corners run at once. Magic writes every finger of an array as a transistor of its own, 523 in the ring against about 50 lines with m in its schematic, and each costs a model evaluation at every Newton iteration: at tt the oscillator deck took 340 s of CPU, the ripple deck 323 s and a mismatch sample about 150 s (185 s alone, 68 s of it in the 72 DAC points, most of which fell to gmin stepping, in a copy without the kit's hspice mode too and with the ring and bias from their schematics). Tried on one sample and not kept, each as slow or slower: iteration limits of 10 to 400 for the dc sweep, gmin factors of 100 and 1000, a tighter voltage tolerance, the sparse solver, a shunt of 10 or 1000 GOhm on every node, a ring node held, and the DAC codes as a staircase in one transient. Fix: the benches simulate Magic's extraction with the fingers on the same nets, of the same model and geometry joined into lines with m and mult (`cordon/parallel.py`, 523 ring transistors as 79 lines and 64 bias transistors as 39), and signoff checks that netlist against the schematic and Magic's capacitance. At tt the oscillator deck then took 141 s of CPU and the ripple deck about 137 s, with the same figures (590.095 and 1246.94 MHz, 32.871 %, 26.31 ps), and a mismatch sample 61 to 94 s. The samples draw other values than before, because the kit draws one mismatch a line. The ripple bench is a deck again, and a corner's three impulse-sensitivity transients run together. The result is in the README's cost section.

## Layout

- **Drawn ring, supply ripple at tt.** The first drawing of pll_ring (DRC and LVS clean, extracted with capacitance only) ran at 553.0 to 1172.6 MHz at tt, 602.4 to 1210.2 MHz at ss_hot and 544.1 to 1193.4 MHz at ff_cold with overlaps of 32.2 to 33.7 %, about 0.88 of the schematic, but the ripple testbench gave 33.66 ps at tt (band 5, code 611, schematic bias), over the 30 ps limit. Each ring node carried about 60 fF of wiring, 31 fF of it to IIN from the metal columns along the gates, and vbpg had 42 fF to ground, mostly the MIM's bottom plate over the substrate. Attempt 1: the filter resistor drawn as res_high_po_0p69 at 39.5 um, which extracts at the schematic's 19.8 kOhm, gave 33.60 ps. Attempt 2: a VDD plane on metal 2 under the MIM units and the VDD well extended under the gate-line spines took vbpg from 42 to 12 fF to ground and gave 28.18 ps. Attempt 3: the ring tracks spaced 1.4 um apart and the transistors' contact columns metalled only where their vias land took the ring nodes from about 60 to 42 fF and gave 27.23 ps at tt, with 590.9 to 1248.6 MHz at tt, 641.6 to 1284.0 MHz at ss_hot and 582.1 to 1272.8 MHz at ff_cold (signoff sim on the ring-only configuration, schematic bias).
- **Drawn ring, level restorer at ss_hot.** With the drawn bias as well, the ring configuration's run gave 28.17 / 47.38 / 31.04 ps at tt / ss_hot / ff_cold, against 24.77 / 24.14 / 25.63 ps on the schematic, and the ring with the schematic bias gave 43.6 ps at ss_hot. Fitting a 10 MHz sine to the time error left about 19 ps for the ripple itself in every case; the rest alternated from edge to edge. A run at ss_hot with no ripple showed alternate periods differing by 19.6 ps (5.1 ps on the schematic), and none once the divide-by-two was taken off CK. Cause: shift1 swung only from 0.53 to 1.63 V and CK only to 1.19 V, because the restorer's 1 um nmos could not pull shift1 down against the latch and the 1.2 um pmos, which the ring's top at IIN (about 1.17 V against 1.71 V) leaves partly on; the half-switched latch then took its timing from the divider's load on CK, which differs on alternate cycles. Removing some of the ring's wiring capacitance in a copy of the extracted netlist stopped CK altogether. Fix: the three restorer nmos at 2 um, in the schematic and the drawing, which gave full swing on shift1 and CK and an alternation of 4.6 ps. The ring configuration's ripple run then gave 27.71 / 29.30 / 30.09 ps at tt / ss_hot / ff_cold (signoff sim on the ring configuration, extracted ring and bias).
- **Drawn ring, supply ripple at ff_cold.** With the restorer mended, 30.09 ps at ff_cold still missed the 30 ps row. Copies of the extracted run at band 4, code 642 gave 30.7 ps as drawn, 27.1 ps with the 70 fF of wiring from vbpg to the source drains and to ground taken out, 28.2 ps with VBPC's wiring to other nets taken out, 31.7 ps with the filter resistor doubled and 28.6 ps with the filter capacitor doubled. Fix: a second array of four MIM units west of the first, 8 pF in all, which halves what that wiring leaves on the gates; the ring configuration's runs gave 26.80 / 27.93 / 28.94 ps at tt / ss_hot / ff_cold, and the ring grew from 10,560 to 15,155 um2.
- **Hop bench, operating point at ff_cold.** With the drawn ring, one of the hop bench's operating points at ff_cold failed every stepping method under KLU and fell to a pseudo-transient start that had run for 25 minutes when the clean-clone CI of commit 3f7c874 was stopped. Fix: the hop bench solves with the sparse solver, and its run at ff_cold took 2.3 minutes and gave 6.81 LSBs.
- **Drawn ring, gate filter resistor.** The filter resistor at 10 kOhm (19.75 um) with the 8 pF, 0.12 us with the gate capacitance, gave 26.28 / 27.36 / 28.82 ps at tt / ss_hot / ff_cold against 26.80 / 27.93 / 28.94 ps at 20 kOhm, and the gates recover from a step on the source drains twice as fast.
- **Mismatch bench, false points in the DAC sweep.** With the drawn ring, sample 12 at tt gave a worst DAC step of -1.07e7 LSB, because three points of the 72-point dc sweep landed on a solution of -1.604 A from the state that the points before them left, while an operating point at the same code alone gave 83.9 uA. Holding a ring node so that the ring has no metastable point did not remove them. Fix: a point over 1 mA, which the DAC cannot source, is solved again as an operating point of its own, and the deck says so in its log.
- **Drawn ring and bias, operating point at ff_cold.** In the oscillator deck at ff_cold, with the drawn bias, some transients found no operating point by gmin or source stepping, and ngspice fell back to its pseudo-transient start, which left VBP at 0.76 V for 0.56 V. Their measures failed, and the bounds that later runs take from them stretched the deck past the bench's 40 minutes; in a clean-clone CI with the drawn bias alone, the oscillator characterisation of the loop and model benches failed the same way. With KLU, the operating point under the initial condition that holds ring1 at 0 V failed by every stepping method in a copy of the deck, and without KLU it converged by gmin stepping. Attempt: a 100 ps current pulse out of ring1 in place of the initial condition. Every operating point then converged, but the ring sat at its metastable point with IIN at 1.65 V, and as it started VBPC fell 55 mV and took over 250 ns to recover, so the deck read band 4 at code 1023 as 1075 MHz where a start from the initial condition holds 1041 MHz from 5 ns on. The model's preset then put the loop bench's transistor run 22 MHz low at ff_cold, and it failed its sign check. Fix: the initial condition kept, and the oscillator and divider decks solved with the sparse solver instead of KLU.
- **Drawn bias.** pll_bias is drawn with common-centroid mirrors (D A B C C B A D for the three pmos units, B B A B B for the 1:4 nmos pair), matched sinks, tap rings, snake filter resistors of 85 um fingers and MIM units of at most 30 um. Its first arrangement ran the FAST and FASTB lines past VBP, coupling about 7 fF into VBP and 0.1 fF into IB_CP, and the bias testbench's start-up time, which counts any instant outside the 5 % band, read 3801 ns from the kick at FAST's release. Fix: those lines have a column of their own east of the capacitors, with 0.16 fF to VBP. The extracted bias runs 0.2 to 1.0 % above the schematic's currents, about 0.35 % of it from the W = 8 um pmos units drawn as two W = 4 um devices.
- **Drawn bias with the threshold core, outputs 2 % low.** Redrawn for the threshold core and the current sum, with the W = 8 um pmos mirror units still two W = 4 um devices each, the extracted bias put PB 11 mV above the schematic's at tt (0.392 against 0.382 V) while TX, TY and TZ agreed to the microvolt, and IB_CP, IB_VI and the unit pmos source ran 1.8 to 2.0 % low, because the sum's W = 3 um share xmpt does not follow the halves as the W = 4 um copies did. Fix: the W = 8 um units drawn whole, which brings every output within 0.1 % of the schematic at tt, ss_hot and ff_cold. That arrangement also had the threshold core's capacitor over the small pmos row's EN, FAST and FASTB tracks, 11 fF into TY; it moved to where no switching line runs beneath, and TY keeps 0.9 fF from ENB, which xmtk1 joins to TY.

