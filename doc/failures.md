# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic simulations at the corner named.

## pll_ring

- **Range and headroom at L = 0.3 um.** With both ring devices at twice the minimum length, every sizing that reached about 1.05 GHz at 1.4 mA held IIN at 1.27 to 1.30 V, above the 1.25 V that the DAC and V-to-I cascodes need. The PMOS threshold at 0.3 um sets IIN. Fix: NMOS at 0.3 um, PMOS at 0.18 um, width ratio about 3.5. The PMOS flicker noise that this adds is carried to the jitter budget.
- **Ring 15 % fast in early sizing.** The sizing deck had no junction areas. Fix: sizes set in the full bench with areas and loads.
- **A capacitor on IIN raised its voltage.** A stiffer virtual supply increases the crowbar current (1 pF added about 30 mV). Fix: no decoupling on IIN.
- **Band overlap of 21 % at ff_cold.** A resistor-fed bench bias with a fixed injected current spread the unit current by -12 % and +18 % while the injection stayed put. Fix: the bench takes the real pll_bias and injects from unit arrays on VBP, as the DAC and V-to-I track the same bias.
- **CK duty cycle of 57 to 62 %.** The restorer's input inverters tripped too low on the 0 to IIN swing. Fix: NMOS 1 um and PMOS 1.2 um, giving 47 to 57 % across corners.

## pll_bias

- **Core at zero current.** Two core drains were wired to a spare node, so neither diode was fed. Fix: the PMOS copy drives the VBN diode and the K = 4 NMOS drains VBP.
- **Slow start-up.** A strong kick (L = 0.5) overshot to twice the current and crept down for over 1 us, and a weak one crept up as slowly. Fix: kick at L = 1.5 with a weak sense device.
- **No sink can bias VBPC.** The unit PMOS needs its cascode gate near 0.1 V. Fix: a weak PMOS diode returned through a long NMOS switched by EN.

## pll_dac and pll_vi

- **No headroom with a resistor-derived cascode gate.** The PMOS threshold of about 1 V put the IB_DAC node near the bias sink's floor and left 0.17 V on the sources. Fix: an own cascode-gate generator, which leaves 0.26 to 0.31 V on the sources.
- **DNL of -1.8 LSB at 511 to 512 at ff_cold.** Devices written with nf = 32 and 32 parallel fingers differ by up to 5.7 % at the ss and ff corners, and the LSB cascodes had other geometry. Fix: every source, master and cascode written as W = 0.47 um fingers with m, which brings DNL under 0.01 LSB at all three corners.
- **V-to-I rest current 80 uA, not 100 uA.** Drain mismatch of the 1:4 mirror at L = 0.5 and a tail at 0.21 V against its diode at 0.69 V. Fix: a replica cascode on the diode side, a wider and longer tail, and an output device of 4.16 times.
- **IB_VI node at 0.45 V,** below the bias sink's compliance. Fix: diode W = 8 um, which raises the node to 0.61 V.

## pll_pfd and pll_cp

- **Reset of 253 to 426 ps at tt.** A NOR, two delay inverters and minimum drivers into the pump's switch gates. Fix: no delay chain, a wider NOR pull-up and stronger output drivers, giving 117 ps.
- **Detector one cycle slipped in its bench.** The operating point left a precharged flip-flop in an ambiguous state. Fix: the benches start both hold nodes high by .ic, as a reset would.
- **Pump at code 38 instead of 26.** The TRIM pins were wired in reversed bit order. Fix: rewired as TRIM5 to TRIM0.
- **Pump at 102 uA and 5.4 uA with EN low.** Internal nodes named trim0 to trim5 were the same nets as the ports TRIM0 to TRIM5, because ngspice ignores case. Fix: renamed them.
- **Up current 1.3 % below down.** The NMOS copy and the PMOS source sat at lower drain voltages than their diodes. Fix: a wider PMOS diode and a source 0.6 % wider, leaving -1.4 % at worst at ff_cold.
- **Loop run near 30 minutes.** The first pump (51 transistors) and PFD (32) dominated the cost of a time step with the DAC and dividers. Fix: the trim current is built once near VSS and mirrored, with one switch per bit, and the PFD's outputs take one inverter each, giving 30 and 24 transistors.

## pll_div2 and pll_div

- **Divide-by-9 counted 8.** Charge sharing in the first flip-flop's complex gate pulled its dynamic node up while Q switched in the clock-high phase. Fix: the clock PMOS sits next to the dynamic node.
- **Held-high outputs dipped to 1.07 V on each clock rise.** The output stage pulled down until the precharged node fell. Fix: stronger precharged-stage NMOS and a weaker output-stage NMOS, leaving a 1.31 V dip at tt.
- **No four-flip-flop divide-by-8, 9 and 10 with single-stage gates.** An exhaustive search of next-state functions for inverting TSPC flip-flops found none with one output edge a period. Fix: a five-flip-flop Johnson counter with skip logic, at 79 transistors for both dividers.

## pll_bbpd

- **Systematic offset of 90 ps at tt.** A two-inverter REF buffer (80 ps) plus the latch aperture, because a full-swing FB keeps the latch open until it regenerates. Fix: REF drives the tail and precharge directly, and the FB path delay is matched to the aperture.
- **Offset moved 5 ps with the time step.** Truncation error moved the latch's balance point. Fix: trtol = 1 in the bench, which matches a 2 ps maximum step within 0.4 ps.
- **Hysteresis of 4.4 ps.** The hold latch loads the StrongARM outputs by a state-dependent capacitance. Fix: minimum-width NAND gates, giving 1.8 ps.
- **Offset sigma of 3.85 ps.** A narrow first FB inverter (W = 0.5 um) has about 44 mV of threshold sigma, which dominated. Fix: W = 1 um, L = 0.2 um, giving 1.67 ps.

## Logic

- **Reset never applied at time zero in co-simulation.** With RESET_N high at the operating point no negedge reaches the flip-flops, so the outputs stayed unknown. Fix: the co-simulation wrapper forces its own reset pulse at time zero.
- **d_cosim outputs are 0 at the operating point.** The model forces them there whatever the logic says. Fix: the transistor deck sets the control lines by .ic to the preset that the logic drives from the first step.
- **Lock flag late in the behavioural loop.** Starting two LSBs off at 3/256 LSB a cycle, the integrator takes about 171 cycles to catch up, and the balance test holds the flag until then. Fix: the transistor run presets the fractional code interpolated from its tuning runs.

## Closed loop

- **Ring 15 % slow for the first 200 ns of every run.** The bias core's operating point was a half-started state, and the ring's 115 unit gates on VBP sat inside the core's slow loop. Fix: the core runs on its own node, VBP comes from a separate 40 uA output branch, and the VBN and VBPC decaps shrank to 0.5 pF. The bias bench now checks that the operating point equals the state after 2 us.
- **VBPC pumped 9 mV low by the running ring.** The ring's cascodes couple IIN's ripple into VBPC, whose generator was a single weak diode, so the ring settled 4 MHz slow over 200 ns. Fix: six diode and pull-down units, which hold VBPC within 1 mV from the first cycle.
- **Divider counting by 2 in the loop.** With EN high through the operating point, pll_div can start in one of its unwanted cycles, which only an EN pulse leaves. Fix: the loop bench starts the divider from the state that its reset leaves. The divider's own recovery from such a cycle is still open.
- **Tuning curve bent by a stuck bias.** ngspice's operating point fought the .ic that held each control driver's output against its input, ended true gmin stepping in a non-physical state with the bias off, and f(code) then looked bent by a factor of two. Fix: each logic output reaches its kit driver through the 20 kOhm output resistance of its register, and the .ic holds the driver's input, so the operating point converges without a fight. The bias nodes are also seeded with .nodeset from the bias block's own operating point.
- **Lone FB edge before the first REF edge.** The divider's first edge came 0.8 ns into the run, before any REF edge, so DN stayed on for a whole period and the loop started 1.6 ns out. Fix: the first REF edge is placed 0.5 ns ahead of the first FB edge.

- **Loop run over 30 minutes a corner.** The kit's transistor model carries a body-resistance network and drain and source resistances, so each of the loop's 365 transistors adds five internal nodes, and a time step costs about 15 us of CPU per transistor. At 50 steps a cycle the 6 us run took 46 minutes of CPU at tt with three corners running at once. Attempts: a slimmer pump and PFD (29 fewer transistors), two instead of five tuning runs, and KLU with bypass. A 40 ps step (25 a cycle) took 44 % fewer steps but saved only 19 % of the CPU over a 1.5 us run, because each step then took more Newton iterations, and it moved the static error from 7 to 33 ps, so the run stays at 20 ps. The two-run form of the specification is the way under 30 minutes.
- **d_cosim halves the time step.** ngspice drops trtol to 1 when XSPICE devices are present, which doubled the time points with no gain in accuracy. Fix: xtrtol = 7 in the loop deck.
