# cordon-pll

cordon-pll is a clock-multiplying PLL for the core clock of a many-core accelerator on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 16, 18 or 20 to give 800 MHz, 900 MHz or 1.0 GHz with a 2 MHz loop bandwidth, and it shares its supply with the accelerator's logic. The loop is a hybrid. A tristate PFD and charge pump form a linear proportional path into a res_high_po resistor and a MIM ripple capacitor, while a sense-amplifier bang-bang detector drives a digital accumulator that takes the place of the integrating capacitor. A current-steering DAC turns the accumulator into ring current, and a gain trim holds the phase margin although the ring's gain spreads four to six times over corners.

```
make loop
make check
```

`make loop` sets up the Python environment and runs the main job, the closed loop in its two runs at the typical corner (`make loop-full` runs the whole transistor loop). `make check` sets up the environment, runs the tests and the whole sign-off on every configuration in `signoff/`, and prints the pending list. CI runs `make check` in a clean clone with an empty HOME.

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Magic, netgen, KLayout (with its Python module for the layout pictures), the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in `signoff/pending`.

```
 REF --+--> PFD --> pump (trim) --> R || C2 --> V-to-I --+
       |                                                 v  current sum into the ring's virtual supply
       +--> BBPD --> logic: accumulator, delta-sigma --> DAC --> ring (3 stages, 3-bit bands) --> buffer --> CLK_OUT
              ^                                                    |
 FB ----------+------------- /8, /9, /10 <--- TSPC /2 <------------+
```

## Results

Every figure in the table below comes from the quiet clean-clone CI run of commit a6640f0 (`.ci/run` with an empty HOME, nothing else running). The ring and the bias generator are drawn, and every bench, the loop and the model simulate their extracted netlists (capacitance only, see Layout); the other blocks are schematics with junction areas and estimated wire loads. Rows that the specification gives to the model come from the model, characterised on those netlists, and the loop rows from the two runs described below, each named. signoff's table reads "met on the schematic" for every simulated row of the loop's configuration, because the other blocks are schematics. Figures in the paragraphs below name their own run. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high resistance and capacitance) and ff_cold (ff, 1.89 V, -40 C, low resistance and capacitance), and figures are given in that order.

| Row of the specification | Limit | Figure at tt / ss_hot / ff_cold | From | Bench |
| --- | --- | --- | --- | --- |
| Lowest frequency (band 0, code 0) | at most 800 MHz | 592.4 / 529.2 / 679.3 MHz | extracted ring and bias | `osc` |
| Highest frequency (band 7, code 1023) | at least 1000 MHz | 1465.6 / 1249.4 / 1730.5 MHz | extracted ring and bias | `osc` |
| Least overlap of adjacent bands | at least 20 % of a band | 33.2 / 33.9 / 31.6 % | extracted ring and bias | `osc` |
| Phase margin after trim, worst of N, detector gain and one count of trim error | at least 50 degrees | 56.0 / 52.8 / 60.5 degrees | model on the extracted ring and bias | `model` |
| Random jitter, 10 kHz to 25 MHz at 1.0 GHz | at most 12 ps rms (stretch 9) | 8.58 / 8.79 / 8.60 ps | model estimate on the extracted ring and bias | `model` |
| Supply-ripple jitter, 20 mV peak-to-peak at 10 MHz | at most 30 ps pk-pk (stretch 15) | 18.7 / 23.3 / 19.0 ps | extracted ring and bias | `ripple` |
| Reference spur after trim | at most -32 dBc | -48.3 / -47.8 / -51.1 dBc | settling run (transistor PFD, pump and detector, extracted bias, behavioural oscillator fitted to the extracted ring) | `loop` |
| Static phase error of the loop, mean over the settled cycles | at most 50 ps | 5.8 / 0.3 / 15.1 ps | settling run | `loop` |
| Detector offset, one sigma over 30 mismatch samples | at most 16.67 ps | 2.43 ps, mean offset -8.4 ps | schematic | `bbpd` |
| Static error plus three sigma of offset | at most 50 ps | 13.1 / 7.6 / 22.3 ps | settling run and schematic | `loop` and `bbpd` |
| Cold-start lock with band search and trim, worst of N and four start phases, one trim retry | at most 100 us | 61.1 / 60.3 / 59.9 us | model on the extracted ring and bias | `model` |
| Power at 1.0 GHz | at most 14 mW | 6.66 mW at tt (5.65 and 7.92 mW at ss_hot and ff_cold) for the analog blocks and the output buffer; beside it the logic's 4.22 mW (slow) and 6.12 mW (fast) at 50 MHz from the flow's report, with OpenSTA's default activity | transistor run (extracted ring and bias); routed logic | `loop`, `flow` |
| Lock of the transistor loop | locked at every corner | locked / locked / locked in the settling run, and in the transistor run an FB edge for every REF edge, 20 output cycles in each FB cycle and a correction of the right sign either way | settling and transistor runs | `loop` |
| Model against transistors after a 300 ps phase step | at most 20 % | 7.9 / 8.7 / 5.8 % | model and settling run | `loop` |
| Logic bench around the model, Verilator | no failure | 0 failures of 22 cases | model | `logic` |
| Outputs unknown after every reset path, Icarus | none | 0 | RTL | `reset` |
| Slack and violations of the routed logic, worst of the slow and fast corners | no negative slack, no violation | setup +0.90 ns, hold +0.15 ns, 0 violations (see Logic flow) | routed layout | `flow` |

The project's own rows add the locked wander (at most 4 ps rms, 0.54 / 0.96 / 1.00 ps in the settling run), the divider count at 1.1 times the ring's highest reachable frequency (0 errors at /16, /18 and /20 at every corner), the DAC and band bank under 30 mismatch samples (band overlap at least 30.4 %, the DAC's smallest step +0.45 LSB, so every sample is monotonic), the band hop from operating points (at most 17 LSBs, 5.4 / 14.6 / 7.2 LSBs), and the ring's range, presets and cold start at -40 and 125 C (below), all on the extracted ring and bias. The supply-ripple stretch of 15 ps is missed at every corner. Every unmet row is in `signoff/pending` with its reason.

The ripple figure is now taken over two ripple periods after 50 ns of settling, where it was five periods after 150 ns. The steered band cells hang their switches' junctions on IIN and so lower the ring's supply pole; on the drawn ring at mid-code it lies at 304 to 320 MHz at tt, 220 to 245 MHz at ss_hot and 397 to 435 MHz at ff_cold over the eight bands (CI run of commit a6640f0). The phase margin still holds, since the pole stays over a hundred times crossover.

The random jitter is an estimate from ngspice's `.noise` at bias points and the ring's impulse sensitivity function, shaped by the model's loop, since ngspice's devices are silent in transient. At tt its largest lines are the proportional path (6.22 ps), the bias generator (4.36 ps) and the band and base sources (3.67 ps), on the extracted ring and bias in the CI run of commit a6640f0. The sense-amplifier detector (0.008 ps) and the output buffer (0.029 ps) have lines of their own, and the feed's noise reaches the ring through the virtual-supply pole of the band in use, which the characterisation measures in every band at mid-code. The bias generator's line was 40.8 ps before its core was drawn at 16 times the area and its gate lines were filtered near 30 kHz, and the filters are bypassed by FAST at start-up and after a band change so that the bias still settles within the sequencer's 200-cycle hold (IB_CP within 5 % 1.06, 1.41 and 0.77 us after EN at tt, ss_hot and ff_cold on the extracted bias, from `signoff sim signoff/pll.toml bias` on the netlist of commit 6ca87d6, a bench that the sign-off run does not hold to a row, and within 1.5 us at the four corner crossings in `doc/crossings.md`). The model's noiseless in-band wander (0.69 to 1.03 ps rms in the CI run of commit a6640f0) is added to it in `jitter_ps` and never counted as random jitter. Attempts at the jitter limit are in the failure log.

The whole transistor loop with its tuning runs took about 40 CPU minutes a corner, over the 30 minutes that the specification allows, so the `loop` bench runs the specification's two-run form, and each row figure names its run. Both runs take the band, the integral gain and the pump code that the trim chose in the model at the corner. The settling run keeps the bias, the PFD, the pump with its filter, the detector and the reference driver as transistors, with the logic in d_cosim, and replaces the DAC, the V-to-I, the ring, the dividers and the output buffer by a behavioural oscillator (`cordon/oscillator.py`, `bench/loop_settle.sp`) fitted to the corner's block benches: the ring's frequency by band at codes 0 and 1023, the V-to-I's gain and range and the mirror pole, as the model has them. FB and CLK_OUT are taken from the oscillator's integrated phase. A short run with the oscillator held at 1.0 GHz first reads the VPROP level at which the transistor pump balances with FB at the detector's offset, and the preset is the code at which the fitted oscillator then runs at 1.0 GHz, so no tuning runs are needed. The settling run starts from resume with a 0.5 ns phase error, takes a 300 ps reference step at the end of the second 64-cycle lock window and ends after the fifth, at 6.46 us. It gives the lock, the static error, the wander, the spur and the agreement with the model. Locked means that each of the last ten REF edges has its FB edge within 100 ps, that the output's mean period over them is within 0.1 % of 1 ns, and that the logic's lock flag is set at the end of the run, and the static error, the wander and the spur are taken over every cycle from 32 cycles after the step to the end. The transistor run is the whole transistor loop for ten reference cycles after a start cycle, from resume at the model's preset, with FB lagging REF in the first half and leading in the second. It must show an FB edge for every REF edge, 20 CLK_OUT cycles in every FB cycle, and a net pump charge of the sign that corrects each half's error, and it gives the power. The `locked` figure is 1 only when both runs pass. In the CI run of commit a6640f0, on the extracted ring and bias, the settling run locked at every corner and the transistor run counted 20 CLK_OUT cycles in each of 11 FB cycles with no sign error at every corner (figures in the table above). The settling run has no DAC or V-to-I transistors, only their bias diodes and 73 fF on VPROP for the V-to-I's input pair, a value taken from an AC run at tt and used at every corner, and its FB leaves through a copy of the divider's output inverter driven by the phase. The divider's delay is left out, since it is a fixed phase shift that the loop takes up. The whole transistor loop stays as `make loop-full` (`signoff/sweeps/loop_full.toml`), with the tuning runs and, at tt, the run that starts two LSBs above the preset and walks. It has not run to its end on the steered band cells (listed).

The plots below are drawn by `scripts/plot_lock.py` and `scripts/plot_noise.py` (`make plots`) from the tt loop and model runs of the sign-off run of commit f94c628, before the bias, DAC and divider changes, and are not redrawn yet.

![Lock transient of the transistor loop at tt](doc/lock_transient.png)

![Phase noise by source at tt, model estimate](doc/phase_noise.png)

### Tuning range over temperature

The ring's range, overlap, preset and cold-start rows are judged at -40 and 125 C at each corner, which keeps its own supply and passives. The bias generator sums a threshold-referenced core, whose current falls with heat, and three eighths of the constant-gm core, whose current rises with heat and with the low resistor corner, so the ring's currents move little with temperature. Besides the range and overlap, the oscillator bench measures band 0 at code 96 and band 7 at code 927, the ends of the presets that the trim accepts, and cold-starts the model on the measured ring at N = 16, 18 and 20 (`cordon/ring_start.py`, with the pump, detector and V-to-I of the tt case file). The project's rows hold the presets to 800 and 1000 MHz and the cold start to no failure (`preset_range_low`, `preset_range_high` and `cold_start_crossings` in `signoff/ring.toml`). The table gives the quiet clean-clone CI run of commit a6640f0, on the extracted ring and bias, with frequencies in MHz and lock times in us.

| Corner | Temperature | Band 0, code 0 | Band 0, code 96 | Band 7, code 927 | Band 7, code 1023 | Least overlap | Cold-start lock, N = 16 / 18 / 20 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 C | 577.6 | 595.0 | 1482.8 | 1495.8 | 32.0 % | 36.7 / 61.2 / 61.2 |
| tt | 125 C | 596.9 | 613.2 | 1379.8 | 1390.8 | 34.0 % | 38.0 / 38.0 / 36.8 |
| ss_hot | -40 C | 499.0 | 514.3 | 1293.9 | 1305.2 | 32.1 % | 36.7 / 36.8 / 36.8 |
| ss_hot | 125 C | 529.2 | 543.9 | 1239.5 | 1249.4 | 33.9 % | 36.8 / 38.1 / 38.2 |
| ff_cold | -40 C | 679.3 | 699.5 | 1715.7 | 1730.5 | 31.6 % | 36.6 / 58.6 / 38.0 |
| ff_cold | 125 C | 695.8 | 714.6 | 1578.3 | 1590.7 | 34.8 % | 39.3 / 60.0 / 58.7 |

The same bench from a scratch configuration on the extracted blocks of commit a11b001 met every one of these figures at the other supply of each device corner (ss at 1.89 V, ff at 1.71 V and tt at 1.71 and 1.89 V, each at -40 and 125 C) and at ss with low resistance and capacitance, 1.89 V and 125 C, where band 0 at code 96 runs at 798.0 MHz, the least margin found. The crossings in `doc/crossings.md` run the same bench on the schematics.

## Cost of a simulation

The whole transistor loop deck has 484 transistors in its blocks, and the kit's model gives each a body-resistance network and drain and source resistances. Without device bypass, which the decks keep off because it disturbed the locked timing, its 6.46 us run took 1272 to 1548 s of CPU a corner (CI run of commit 3cb4c04), and with its tuning runs and the walking run at tt a corner took about 40 CPU minutes, so CI runs the two-run form and the whole loop stays as `make loop-full`. In the quiet clean-clone CI of commit a6640f0, on the extracted ring and bias, the settling run took 100, 99 and 114 s of CPU and the transistor run 84, 75 and 117 s at tt, ss_hot and ff_cold. Block and noise runs are kept in a store (`build/memo`, or `CORDON_MEMO`) keyed by the deck's own lines and the subcircuits that it reaches, so the oscillator bench and the loop and model benches simulate a corner's block decks once, and a planted fault reruns only the decks whose cells it changes. Every simulation solves with KLU, except the noise analyses, which ngspice runs only under Sparse. Every run is bounded by its simulated time and by CPU seconds against a hang, with no wall-clock kill inside a bench. The guards stand at several times a run's cost, because a run's CPU seconds rose up to four times on a machine loaded with twelve simulations. Eight copies of one mismatch sample run at once on the eight cores cost 1.31 times the CPU of one run alone and four copies 1.03 times, so `make check` runs the sign-off with one simulation for every two cores (`JOBS`). The whole CI of commit a6640f0, with both blocks drawn and the ring's rows at -40 and 125 C, took 50.4 minutes and 194.7 CPU-minutes (3026 s of wall time and 11683 s of CPU for `.ci/run` and its children, from a quiet clean clone with an empty HOME), within the 60 minutes on 8 cores and the 240 CPU-minutes that a two-core machine's 120 minutes hold. Its loop configuration's specification check took 2244 s and its planted faults 372 s, and the ring configuration's specification check 318 s. The whole CI of commit c780d90, with the ring's rows at their corners' own temperatures, took 36.5 minutes and 141.7 CPU-minutes. Before the drawn blocks' parallel fingers were joined, the quiet clean-clone CI of commit 09ca478 took 74.5 minutes and 272.5 CPU-minutes (failure log). The transient hop testbench costs about 50 CPU minutes a corner on a quiet machine and runs outside CI. On the schematic of commit 1613d59, with each hop run apart, it gave 3.2 LSBs up and 2.4 down at tt, 4.5 up and 3.7 down at ss_hot and 4.3 up and 3.5 down at ff_cold, against its row of 17 LSBs.

A bench's `minutes` in the configurations guards against a hang only, so it stands at several times the bench's cost on a loaded machine, where a run's CPU time about doubles: 160 minutes for the flow, which routes on one thread, 240 for the loop and model benches, and 120 for the oscillator and ripple benches.

## Blocks

| Block | Ports | Function |
| --- | --- | --- |
| pll_bias | VDD VSS EN FAST IB_CP IB_DAC IB_VI VBP VBPC VBN VBNC VREF | A threshold-referenced core (a low-threshold pmos across a 140 kOhm xhigh_po resistor) and a constant-gm core, each with a start-up, summed on VBS as seven quarters of the first and three eighths of the second. The sinks IB_CP and IB_DAC and the four ring units behind VBP carry four thirds of the sum (13.8 uA at tt, bias testbench on the schematic) and IB_VI the sum itself, behind 30 kHz gate filters, with a VDD-referenced cascode gate VBPC and the mid-supply VREF. FAST shorts both filter resistors. |
| pll_pfd | VDD VSS REF FB UP UPB DN DNB | Tristate PFD with a reset of about 117 ps at tt |
| pll_cp | VDD VSS UP UPB DN DNB EN TRIM5..TRIM0 IB_CP VREF VPROP | Pump of (8 + TRIM) x 1.5625 uA for 10 uA on IB_CP, into R = 12 kOhm and C2 = 0.74 pF to VREF |
| pll_bbpd | VDD VSS REF FB EARLY | StrongARM latch on REF's rising edge and a hold latch, EARLY = 1 when FB leads |
| pll_dac | VDD VSS U31..U1 B4..B0 IB_DAC VBPC IOUT | Segmented 10-bit current-steering DAC into the ring supply, about 0.144 uA an LSB for 10 uA on IB_DAC. Uk steers a unit cell of 32 LSBs and is high when the upper five code bits reach k, B4..B0 steer binary cells of 16 to 1 LSBs, and the gates are decoupled to VDD |
| pll_vi | VDD VSS VPROP VREF IB_VI VBPC IOUT | Degenerated pair, 100 uA at rest and 0.68 mA/V for 10 uA on IB_VI, bounded to 0 to 207 uA at tt |
| pll_ring | VDD VSS BAND2..BAND0 IIN VBP VBPC CK CKB | Three current-fed stages with low-threshold nmos, a base source of 32 units and a 3-bit band bank of 10-unit steps, about 14 uA a unit at tt (bias testbench on the schematic), whose cells keep their cascodes on VBPC and steer their current between IIN and a dump to VSS through make-before-break switch pairs, an RC filter on the source gates and a level restorer |
| pll_div2 | VDD VSS CK CKB EN Q QB | TSPC divide-by-2, EN retimed on the rising edge of CKB |
| pll_div | VDD VSS CK SEL1 SEL0 EN Q | Divide by 8, 9 or 10 (SEL = 0, 1, 2) in a five-stage TSPC Johnson counter |
| pll_outbuf | VDD VSS CK CKB EN OUT | Tapered buffer into 0.5 pF |

## Layout

A drawn block is one Magic Tcl script in `layout/`, run in batch by `make layout`, which places the kit's device generators and joins them with wires and vias written for that block. The GDS goes to `build/layout/` and is never committed. `signoff/ring.toml` (kind analog) judges the drawing with DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen, and a capacitance-only extraction, and holds the extracted netlist to the ring and bias rows. `signoff/pll.toml` simulates the extracted netlist of every drawn block in all of its benches, the loop and the model. A drawn block's schematic carries no estimated wire loads, because it must match the layout.

The benches simulate Magic's extraction as `signoff extract` writes it, with the fingers of each array that share their four nets, model and geometry joined into one line with m and mult (`cordon/parallel.py`, run by `make extracted` with the small configuration `layout/extract.toml`). The ring's 523 transistors become 79 lines and the bias generator's 95 become 58, and every wiring capacitor is kept; signoff's extraction check holds the joined netlist to the schematic and to Magic's capacitance. The kit scales a transistor's mismatch by the root of mult, so a joined line draws the mismatch of its fingers' sum. At tt the joined ring gave the same oscillator and ripple figures as Magic's netlist (590.095 and 1246.94 MHz, 32.871 %, 26.31 ps, commit c780d90) for 41 % of the oscillator deck's CPU, while the mismatch samples draw other values, since the kit draws one mismatch a line.

| Block | State | Area | Checks |
| --- | --- | --- | --- |
| pll_bias | drawn and in both configurations | 28,543 um2 (202 x 142 um) | DRC and LVS clean, 3.1 pF of extracted wiring |
| pll_ring | drawn and in both configurations | 15,155 um2 (187 x 81 um) | DRC and LVS clean, 2.2 pF of extracted wiring |

The bias generator draws its W = 8 um devices whole, as the schematic writes them, so that the sum's W = 3 um share xmpt follows its mirror. The output sinks share one row with xmsum, the sum's diode, which stands at the centroid of the four xmno units with xmo3 and xmnpc on either side of it and xmo1 and xmo2 at the ends, and the threshold core's nmos pair stands between its own dummies at the end of that row. The constant-gm core's 1:4 nmos pair is B B A B B between dummies. Its pmos units stand as D C A B T D, xmp1 and xmpt beside the reference xmp2, in one row with the threshold core's lvt mirror, whose four xmt1 and seven xmct units alternate as B A B B A B A B B A B; xmt2 has a well of its own on TX, its body. Each row of transistors has its own tap ring. The 440 and 680 kOhm filter resistors are snakes of 85 um fingers, the threshold core's 140 kOhm is the kit's xhigh_po device, and the capacitors are MIM units of at most 30 um. The units with VSS bottom plates lie over the lower transistor rows and those on VDD over the resistors and the upper pmos rows, the threshold core's 1.8 pF where no switching line runs under TY. FAST, FASTB, EN and ENB run in a column of their own, away from VBP and the bias outputs, and couple at most 0.9 fF into any bias node but PCAS, which takes 3 fF from ENB (extraction of commit 6ca87d6). The extracted bias's output currents lie within 0.1 % of the schematic's, and its start-up takes 1058, 1411 and 772 ns against the schematic's 1025, 1374 and 646 ns at tt, ss_hot and ff_cold (`signoff sim signoff/pll.toml bias` on commit 6ca87d6, extracted and with `--schematic`).

The ring's base and band sources are one interdigitated array of 4/1 pmos units with dummies at both ends and 13 spare units whose drains sit on VDD, their cascodes and the band switches below them in the same VDD well, and the three stages alike in an IIN well, each node on its own track to the level restorer so that the three carry the same wire and the same load. The switch drivers sit in one slice a band, and the gate filter's 10 kOhm resistor and eight MIM units lie west of the sources, their bottom plates over a VDD plane on metal 2 so that vbpg follows the supply. The ring's tracks are spaced 1.4 um apart and its transistors' contact columns are metalled only where their vias land, which took each ring node from about 60 to 42 fF of wiring. Extracted, the ring runs about 8 % below its schematic at both ends of its range (osc bench at tt and -40 C with 33 base units, `signoff sim` with and without `--schematic` on commits be4ff79 and 45c41bf) and keeps its range and overlap at every corner (table below); the failure log has the attempts that brought its supply-ripple jitter under 30 ps.

| Figure (extracted ring and bias) | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| Band 0, code 0 | 592.4 MHz | 529.2 MHz | 679.3 MHz |
| Band 7, code 1023 | 1465.6 MHz | 1249.4 MHz | 1730.5 MHz |
| Least band overlap | 33.2 % | 33.9 % | 31.6 % |
| Supply-ripple jitter, 20 mV pk-pk at 10 MHz | 18.74 ps | 23.28 ps | 19.04 ps |

These come from the loop's configuration in the quiet clean-clone CI run of commit a6640f0. The ring's configuration in the same run gave 18.86 / 23.28 / 18.97 ps for the ripple row, since its ripple deck carries the undrawn blocks in another order. The layout faults are planted as patches to a copy of the layout script: `ring_restorer_via_missing` (the via stack from the ring3 track to the restorer's third inverter left out) is caught by LVS in the ring configuration, and `ring_gate_decap_to_vss` (the filter's top plates strapped to ground, in the drawing and the schematic alike) by the supply-ripple row in the loop's.

The picture is drawn by `scripts/plot_layout.py` (`make layout-plots`) from the GDS that `make layout` writes.

![pll_ring, drawn](doc/pll_ring.png)

![pll_bias, drawn](doc/pll_bias.png)

## Logic

The logic `pll_logic` is synthesisable SystemVerilog for sky130_fd_sc_hd, clocked by the reference. Registers are written on the rising edge of REF, while the sequencer, the accumulator, the decision and the FB count work on its falling edge. After reset the sequencer holds the bias for 200 cycles, searches the band (three binary trials of 8 settling and 128 counting cycles at code 512), trims the gain (512-cycle counts at codes 32 and 991, then the integral gain, the pump code that holds Kp^2/Ki at 9 N fref, and the preset, with one retry a band over when the preset falls outside codes 96 to 927), acquires at eight times the integral gain until four reversals, each within 32 cycles of the last, and then tracks. The accumulator carries 10 code bits and 12 fraction bits, with a first-order delta-sigma on the fraction, and both clamp at codes 0 and 1023. The code moves by at most one LSB a cycle, because under drift the modulator's carry can fall on the cycle in which the integer part steps. The DAC lines are decoded from the next code ahead of their register, so they change on the same edge as the code.

In tracking, a code of 32 or less steps the band down and a code of 991 or more steps it up, and the accumulator moves the other way by the band step on the same edge. The band step is taken as 695 codes, close to a band step of ten source units over the DAC's LSB. The hop bench (`hop`) holds IIN at 0.95, 1.05 and 1.15 V and compares the feed's current on both sides of every hop, and gives a band unit of 691.6 to 692.3 LSBs at tt, 683.4 to 685.6 at ss_hot and 701.3 to 701.9 at ff_cold on the schematic (CI run of commit d60e8ff), because the band cells and the DAC's sources are mirrored from different branches of the bias in different geometries. A hop therefore leaves at most 11.6 LSBs (about 1.4 MHz at ss_hot) for the integral path to take up. The step is not counted during calibration, because one count in a 512-cycle window is 17 codes at N = 20, and an error of that size puts FB about 170 ps off REF after a hop. No hop is made below band 0 or above band 7, where the code clamps.

A band cell's current is steered below its fixed cascode, to IIN or to a dump at VSS, so a hop leaves the sources' shared gate line where it was. The transient hop testbench (`make hop-settle`, with `CORNER=ss_hot` or `CORNER=ff_cold`) runs the free-running ring with the bias, the DAC, the V-to-I and the loop's loads, band, code and FAST lines through kit inverters, and makes the hop as the logic makes it at the band boundary nearest 1.0 GHz, up from band b and code 991 and down from band b + 1 and code 32. It prints `hop_settle_lsb`, the largest frequency error over 100 ns windows from FAST's release to 5 us after the hop, in the DAC's LSBs at that band, against the ring's settled frequency at the hop's destination. At tt the cells as they were gave 146.6 LSBs up and 45.0 LSBs down (+15.8 MHz in the first window, decaying over 6.9 us), and the steered cells stay within 3.2 LSBs up and 2.4 LSBs down at tt, 4.5 up and 3.7 down at ss_hot and 4.3 up and 3.5 down at ff_cold over the whole 5 us, against the row's 17 LSBs (schematic of commit 1613d59, each hop run apart, outside the sign-off). A corner costs about 50 CPU minutes on a quiet machine, so CI does not run the testbench, and its row stays listed.

The bias bypass `bias_fast` is asserted from reset through the first 190 cycles of the bias hold, and through the 9 settling cycles of every band trial, of the first trim count at each band and of every hop. It is low in acquisition, in tracking outside a hop, in manual and after resume.

Loss of lock raises its sticky flag and restarts the band search. It is declared on a count error of two or more in a 64-cycle window, on a clamp, and in lock on an FB count that is off by one for three cycles running or by two at once. The last check catches a single missing FB edge, which the tristate PFD wins back within a few cycles, so the window count alone comes out exact.

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| ref_clk | in | 1 | Reference |
| fb_clk | in | 1 | Feedback, counted by a Gray counter in its own domain |
| early | in | 1 | Bang-bang decision |
| reset_n | in | 1 | Asynchronous reset, active low |
| reg_write, reg_address, reg_write_data | in | 1, 3, 32 | Synchronous write port |
| reg_read_data | out | 32 | Read data, combinational from reg_address |
| code, band, pump, sel | out | 10, 3, 6, 2 | DAC code, band, pump code, divider select |
| dac_unary | out | 31 ([31:1]) | Thermometer of code[9:5], bit k set when code[9:5] is at least k |
| dac_lsb | out | 5 | Binary DAC lines, code[4:0] |
| en_bias, en_pump, en_div, en_out | out | 1 each | Enables |
| bias_fast | out | 1 | Bypass of the bias generator's gate filters |
| lock, loss_of_lock, cal_fail | out | 1 each | Lock flag, sticky loss of lock, calibration failure |

| Address | Name | Access | Reset | Fields |
| --- | --- | --- | --- | --- |
| 0 | control | rw | 0x05 | [0] enable, [2:1] ratio (0: N = 16, 1: 18, 2: 20), [3] restart (clears itself), [4] manual, [5] resume (clears itself) |
| 1 | band override | rw | 4 | [2:0] band |
| 2 | code override | rw | 0x200000 | [21:12] integer code, [11:0] fraction |
| 3 | delta-sigma override | rw | 0 | [11:0] state |
| 4 | pump override | rw | 26 | [5:0] pump code |
| 5 | gain override | rw | 0x92 | [1:0] m, [7:4] k of the integral gain (4 + m) 2^-k |
| 6 | status | ro | | [0] lock, [1] loss of lock, [2] calibration failure, [6:4] state (0 reset, 1 band search, 2 gain trim, 3 acquisition, 4 tracking, 5 failed, 6 manual) |
| 7 | trim result | ro | 0 | [5:0] pump code, [9:8] m, [15:12] k, [18:16] band, [29:20] preset code |

The trim result keeps the band of the calibration, and a later hop does not change it. Manual holds the outputs at the overrides with the pump off and the integral path held. Resume loads every override, the whole accumulator and the delta-sigma state included, and starts tracking with the pump on. The co-simulation wrapper `pll_logic_cosim` takes one input vector (REF, FB, EARLY, RESUME, RESET_N) and gives one output vector of 64 bits: CODE, BAND, pump code, SEL, the four enables, LOCK and LOSS_OF_LOCK in bits 26 to 0, then the unary lines in bits 57 to 27, the binary lines in bits 62 to 58 and BIAS_FAST in bit 63. The vector leaves in three ports, `dout` (bits 26 to 0), `dout_high` (63 to 58) and `dout_middle` (57 to 27), in that order, because d_cosim's Icarus shim passes only the low 32 bits of a wider port. The shim lists the ports in order, each from its top bit, so a deck that lists the 27 outputs of `dout` alone still reads them. It writes its parameters through the register port after its own power-on reset, then resume or manual, so the transistor loop starts in tracking at the codes that the trim chose in the model.

### Logic bench

The logic bench (`logic`) runs the logic under Verilator, closed around the real-number models of the analog blocks in `model/` with the tt characterisation in `tests/cases/params_tt.json`, and checks its assertions in every case. Its 22 cases cover the cold start at each N, the ring's gain at both ends of its spread, targets near a band's centre, forced decisions, the top code, a calibration that cannot succeed, a missing FB edge, the drift, four start phases and a late FB edge in band 7.

The model's ring carries the error that a band change leaves on its frequency. From the edge that changes the band it adds `hop_error_hz` (upward, downward) to the frequency, holds it through the 9 cycles (180 ns) of the bias bypass, and then lets it decay with `hop_tau_s`. This applies to every band change while the bias is enabled, so the band search, the trim's retry and a resume see it as well as the hops in tracking. The tt file carries the steered band cells' figures at tt, +0.28 MHz up and +0.22 MHz down with time constants of 7.4 and 6.3 us, from the transient hop testbench on the schematic of commit 2962aa0 (runs stopped 2.5 us after the hop, so the time constants are fitted over that span). A corner's characterisation for the model bench sets no hop error, because that testbench costs about two CPU hours a corner (listed).

The drift case calibrates the ring cold, heats it until it runs 1.41 times faster at fixed code, the largest rise between -40 and 125 C at the slow corner crossings, and cools it back, at N = 16, 18 and 20. The band frequencies, the DAC's LSB and the proportional gain are scaled together. The cold scale, 0.814 of the tt ring, is the geometric mean of the lowest scale at which band 7 still reaches 1.0 GHz below code 991 cold and the highest at which band 0 still comes down to 800 MHz above code 32 hot, which leaves a margin of 8.7 % at each end. The ring's period at fixed code moves linearly in time, so the code that holds the target moves at a steady rate. Each ramp is long enough that this rate in the shallowest band is half the integral step of the plan, 0.0068 codes a cycle against 0.0137 at m = 3 and k = 9, which gives 389,471, 438,155 and 486,839 cycles each way at N = 16, 18 and 20 (7.8 to 9.7 ms). The case updates the model every 0.4 ns instead of 0.05 ns to stay within its CPU time, which left a 20,000-cycle cold start at N = 20 unchanged in its lock cycle and its mean error over the last 5000 cycles (-8.11 ps) and moved the error's spread about that mean from 0.68 to 0.69 ps rms.

The case misses on loss of lock, a reference cycle without its FB edge, a code at a clamp, an assertion, or a drift without hops in both directions. It prints the hops, the worst REF-to-FB error within 1000 cycles of a hop and over the whole drift, and the codes and bands reached. The ramps unbalance the decisions past the lock detector's balance limit, so the lock flag drops and rises again during them. The drops are counted but not judged. The table gives the case with the steered cells' hop error, from `signoff sim signoff/pll.toml logic --corner tt` on the tree of commit 2f70c7e, and with the unsteered cells' overshoot from the design review (+15.4 MHz both ways, 5 us), from the same bench at commit a600b77 (model, Verilator). A negative error means that FB leads REF.

| N | Hop error | Cold band, preset, m, k | Hops down, up | Worst within 1000 cycles of a hop, down / up | Bands | Lock flag drops | Loss of lock |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 16 | steered | 3, 614, 3, 9 | 3, 3 | +51.1 / -16.9 ps | 0 to 3 | 1643 | never |
| 18 | steered | 5, 281, 3, 9 | 4, 3 | +30.3 / -9.1 ps | 1 to 5 | 2172 | never |
| 20 | steered | 6, 686, 3, 9 | 4, 4 | -23.9 / +23.3 ps | 2 to 6 | 2588 | never |
| 16 | unsteered | 3, 580, 3, 9 | 3, 3 | -1166.4 / -1247.6 ps | 0 to 3 | 1610 | never |
| 18 | unsteered | 5, 216, 0, 8 | 4, 3 | -1124.8 / -1052.9 ps | 1 to 5 | 1163 | never |
| 20 | unsteered | 6, 622, 0, 8 | 4, 4 | -1031.8 / -1036.1 ps | 2 to 6 | 1678 | never |

With the unsteered cells' error the loop never loses lock through the drift, but after each hop the proportional path holds the fast ring with FB 0.73 to 1.25 ns ahead of REF. That error also reaches the calibration, because the band search and the trim change the band before the trim's first count: the trim chooses m = 0 and k = 8 at N = 18 and 20, and with the ring's gain at 41 kHz an LSB and N = 20 the pump that its integral gain needs lies above the pump's top code, so that case misses. With the steered cells' error the bench has no failure in 22 cases, and the whole bench took about 5 CPU minutes with its Verilator build.

## Logic flow

The logic is placed and routed by the stock OpenROAD flow on sky130hd. `flow/run.sh` runs `make -f $FLOW_HOME/Makefile` with `flow/config.mk`, takes NUM_CORES from `nproc` unless it is set, and writes the flow's work, results, logs and reports under `build/flow/`. Yosys reads the same SystemVerilog files as the benches, without the co-simulation wrapper, through its slang front end. The flow repairs and times two Liberty corners, ss at 1.60 V and 100 C and ff at 1.95 V and -40 C, with a hold margin of 150 ps, which leaves room for the delay that routing adds to the reset's buffer tree after the repair. The core is filled to 35 % and kept 5 um inside the die, because with the default margin the router could not clear nine met3 pins on the right edge from the via stack of the last met4 strap.

The constraints (`flow/pll_logic.sdc`) clock ref_clk at 50 MHz and fb_clk at 125 MHz, above the fastest FB, which is the ring's 1.73 GHz at band 7 and code 1023 at ff_cold divided by 16. The two clocks are asynchronous: fb_clk reaches only the Gray counter, whose value is taken through two registers on the falling edge of REF. The crossings, the Gray count into the first of those registers and reset_n into the counter, are held to one fb period by set_max_delay without clock latency and have no hold check; the worst, fb_binary[11] into its synchroniser, has 6.78 ns of slack at the slow corner. Every other input and output is given 4 ns of the reference period outside the block (0 ns for hold), with a buf_2 driver and 10 fF of load. Cell and net delays are derated by 5 % early and late, and every clock has 100 ps of uncertainty.

The bench `flow` runs the flow from an empty folder and times the routed design (the final database with its extracted SPEF) in OpenROAD with both corners' Liberty and the SDC. Its violations are the detailed router's DRC violations, counted in its report and checked against its log, plus the nets that break the antenna rule after routing. Area and power come from the flow's final report, the power being the larger corner total at the SDC's clocks with OpenSTA's default switching activity. The figures below are from the flow bench of the quiet clean-clone CI run of commit a6640f0. Run alone by `signoff sim signoff/pll.toml flow --corner tt` on commit a93f117, the bench took 19.6 minutes and 19.3 CPU-minutes.

| Figure | Slow (ss, 1.60 V, 100 C) | Fast (ff, 1.95 V, -40 C) | Row |
| --- | --- | --- | --- |
| Setup slack | +0.90 ns | +3.78 ns | at least 0 |
| Hold slack | +0.70 ns | +0.15 ns | at least 0 |
| DRC and antenna violations | 0 | | at most 0 |
| Power at 50 MHz | 4.22 mW | 6.12 mW | |
| Design area | 50,875 um2 | | |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `spice/` | One hand-written subcircuit a block, and `pll_top`, which only connects them |
| `layout/` | The Magic Tcl script of each drawn block, and the configuration that `signoff extract` reads |
| `rtl/` | The loop logic in SystemVerilog and its d_cosim wrapper |
| `model/` | Real-number SystemVerilog models of the analog blocks around the real logic, for Verilator |
| `bench/` | ngspice decks: one a block, the oscillator, ripple, mismatch and characterisation decks, the noise decks, the transistor loop and the behavioural loop |
| `cordon/` | The loop and model bench script, the block characterisation, the budget, the SystemVerilog model's driver, the logic, reset and flow benches, the joining of an extracted netlist's parallel fingers, and the measurements |
| `tests/` | pytest tests, the logic's Icarus testbenches, the planted faults and the cases they use |
| `signoff/` | The loop's configuration, the drawn blocks' configuration, the locked limits, the pending list, and in `sweeps/` the configuration of the transient hop testbench, which CI does not run |
| `flow/` | The OpenROAD flow's configuration, constraints and run script for the logic, and the timing script of its bench |
| `scripts/` | The plots, the layout pictures and the corner crossings |
| `doc/` | The design review table, the failure log, the crossings table and plots |

Each block has its own bench (`make bias pfd cp bbpd dac vi ring div outbuf osc hop ripple mismatch model logic reset flow`, with `CORNER=ss_hot` or `CORNER=ff_cold` for the extremes). `make hop-settle` runs the transient hop testbench, `make loop-behav` runs the behavioural loop around the real logic, `make crossings` runs the block benches at the corner crossings and writes `doc/crossings.md`, `make loop-full` runs the whole transistor loop outside CI, and `make plots` draws the lock transient and the phase noise from the last `make loop-full` and `make model`.
