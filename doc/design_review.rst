Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a failing case that was worked by hand, its severity, the fix taken into the plan, and the test or run that covers it. A second reading of the plan added findings 10 to 13. A finding that is not fixed has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_hot, N = 20, with the detector gain at half its estimate, the integral shift rounded by a factor of the square root of two, the pump half a step low and the poles at 10 times crossover, the phase margin falls to 44.5 degrees.
     - serious
     - Design point at a pole and zero ratio of 9 either side of crossover (77 degrees continuous). The integral gain is (4 + m) 2^-k, set first, then the pump code that holds Kp squared over Ki. Virtual-supply and mirror poles above 30 times crossover.
     - The model bench (``pm_deg``) at every corner, and the budget's pytest case at ss_hot-like values with the detector gain halved and the integral gain halfway between two steps (56.6 degrees).
   * - 2
     - A band step of 0.8 of the DAC span leaves 20 % overlap before the ring's sublinear law takes it below the limit.
     - serious
     - DAC span of 1.5 band steps (a third of a span overlaps). The band bank steps by 100 uA against a 150 uA DAC span.
     - The ``osc`` bench at every corner (``band_overlap``), and the ``mismatch`` bench with 30 samples (``band_overlap_mismatch``).
   * - 3
     - The band search keeps a band that cannot reach the target, and a 64-cycle count cannot resolve the overlap.
     - serious
     - 128-cycle search counts, a preset outside codes 96 to 927 steps one band and trims again.
     - The logic bench's cases with the target 0.55 of a span above and below a band centre at N = 16, 18 and 20 (one retry above, none below), and the case above band 7, which raises the failure flag.
   * - 4
     - Trim counts at codes a quarter and three quarters apart over 256 cycles leave one count at 26 % of gain.
     - serious
     - Codes 32 and 991, 512-cycle counts, the pump request clamped up to 25 % beyond either end.
     - The logic bench's cases at 41 and 245 kHz an LSB, N = 16 and 20 (pump code within 10 % of ideal, no failure flag), and the Icarus unit bench's known answers for the trim arithmetic.
   * - 5
     - An exact lock count races with FB edges, so a locked loop with a period-3 early and late pattern never raises the flag.
     - serious
     - The FB count is Gray coded, read on the falling edge of the reference through two flip-flops, and lock accepts a count within one.
     - The logic bench's period-3 case (flag 129 cycles after resume), the Icarus unit bench, and the ``loop`` bench's lock flag.
   * - 6
     - A transistor loop that acquires from cold cannot stay under 30 minutes a corner.
     - serious
     - Resume loads band, codes, gain and the whole accumulator with its delta-sigma state. The run is 6.46 us. With its tuning runs the whole transistor loop took about 40 CPU minutes a corner, so CI runs the specification's two-run form: a settling run with the oscillator and dividers behavioural and fitted to the corner's block benches, and ten reference cycles of the whole transistor loop started in lock. The whole transistor loop stays as ``make loop-full``.
     - The ``loop`` bench prints each run's simulated time, time steps and CPU seconds, and ``make loop-full`` runs the whole transistor loop.
   * - 7
     - The DAC is not monotonic at 100 kHz an LSB with small unary cells.
     - moderate
     - Unit sources of at least 20 um squared, binary LSBs split from unit cells.
     - The ``mismatch`` bench with 30 samples (``dac_monotonic``). The binary MSB groups are not monotonic in every sample, so the thermometer decode of 31 unary cells is due and listed.
   * - 8
     - The delta-sigma carry at code 1023 wraps the DAC code to 0.
     - moderate
     - Accumulator and delta-sigma output clamp at 0 and 1023, and reaching a clamp is loss of lock.
     - The logic bench's case at code 1023.5 (no fall of more than one, loss of lock 27 cycles after the clamp) and the Icarus unit bench.
   * - 9
     - The dividers were rated below the ring's reachable frequency.
     - moderate
     - Both dividers rated at 1.1 times the ring's frequency at band 7, code 1023 and the V-to-I at its output limit.
     - The row ``divider_count`` (the ``div`` bench at 1.1 times the ring's highest reachable frequency, every corner), and the logic bench's band-7 case with FB 0.95 of a period late when the pump turns on.
   * - 10
     - After a calibration at -40 degrees and 1.71 V with a preset near code 100, heating to 125 degrees and 1.89 V can drive the accumulator to its clamp and lose lock in a running core clock.
     - serious
     - In tracking, a code of 991 or more steps the band up and a code of 32 or less steps it down, while the accumulator moves 695 codes the other way on the same edge, with the bias bypass for the hop's 9 cycles. The band cells steer their current between IIN and a dump, so a hop leaves the sources' gate line where it was (finding 22).
     - The logic bench's drift case at N = 16, 18 and 20: the ring calibrated at 0.814 of tt, heated 1.41 times and cooled back, 6 to 8 hops, no loss of lock, worst REF-to-FB error within 1000 cycles of a hop 51.1 ps (model, with the steered cells' hop error at tt).
   * - 11
     - The jitter budget leaves out the bias generator, whose mirrored noise can use most of the limit.
     - serious
     - The noise of the bias generator, the DAC and the band bank is carried through the mirrors to the ring current in ``jitter_ps``, with its own line. The bias core is drawn at 16 times the area with 4 um devices and its gate lines are filtered near 30 kHz, which brought its line from 40.8 ps to 4.12 ps at tt.
     - The model bench (``jitter_ps`` and its lines by source) at every corner.
   * - 12
     - No run checks the transistor divider at N = 16 or 18, so a decoding slip could lock at the wrong frequency with the lock flag set.
     - serious
     - Both dividers are rated at 1.45 GHz in, 1.1 times the ring's highest frequency (1313 MHz at ff_cold), and counted at all three ratios from the first period after enable.
     - The row ``divider_count`` of the project's configuration, on the ``div`` bench at every corner.
   * - 13
     - Acquisition can end its eightfold gain at the first reversal with the frequency still wrong, and 8 fractional bits truncate the step at a fast corner, so cold start can pass 100 us.
     - serious
     - The accumulator carries 12 fraction bits, and acquisition keeps its eightfold gain until four reversals, each within 32 cycles of the last.
     - The model bench (``lock_us``, worst of N = 16, 18 and 20 at four start phases, with one trim retry) and the logic bench's start-phase case.

A review of the first closed loop, with short simulations at tt, added findings 14 to 21.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The ring's feed was no cascode where the ring runs. VBPC sat near 0.1 V, so the base cascode left saturation above an IIN of about 1.14 V at tt, and 20 mV of 10 MHz ripple on VDD gave 81 ps peak-to-peak of output time error (162 ps at ss_hot).
     - serious
     - Every cascode gate into IIN is biased from VDD: VBPC is a replica cascode Vsg plus about 0.3 V below VDD, decoupled to VDD. The unit sources are 4 um wide, the ring's nmos are low-threshold (IIN 1.13 to 1.14 V at band 7, code 1023), VBP reaches the source gates through two RC stages with 12 pF to VDD, the output sinks take VBN through a low-pass, and the DAC and V-to-I gates are decoupled to VDD.
     - The ``ripple`` bench at every corner (``supply_jitter``), and the split run in the failure log.
   * - 15
     - The lock flag had no room after the phase step. The step at 3.5 us fell inside the third 64-cycle window and the fourth ended at 5.13 us, so the flag at 6 us depended on the step's window.
     - serious
     - The window ends are found from a short Icarus run of the same logic image. The step falls on the end of the second window and the run ends after the fifth, so two whole windows follow the step's window. The preset comes from proportional-only runs, continued until one lies within 1.5 LSB of it. The loop still settles about 0.8 LSB from it at ss_hot and ff_cold, where the detector balances up to 3.1 ps away from its own bench's offset (listed).
     - The ``loop`` bench's ``lock`` row at every corner.
   * - 16
     - The loop's measurement passed a loop whose feedback stops, because REF edges without an FB edge were dropped before the last ten cycles were taken.
     - serious
     - The last ten REF edges of the run are judged, an edge without its FB edge fails, and the lock flag is read at the end of the run.
     - The pytest case with FB stopping a microsecond before the end.
   * - 17
     - The detector's offset bench drove FB from a kit inv_2 into 5 fF, a faster edge than the divider's output into about 25 fF in the loop.
     - moderate
     - FB comes from a running pll_div2 and pll_div, REF from the 50 Ohm source and kit inverters of the loop, and each is loaded by a PFD, 10 fF of wire and the logic pin.
     - The ``bbpd`` bench with 30 samples (``bbpd_offset_sigma``).
   * - 18
     - The divider bench ran at a fixed 1.45 GHz instead of 1.1 times the ring's highest reachable frequency at each corner.
     - moderate
     - The bench measures the ring at band 7, code 1023 and the V-to-I's limit at the corner, then clocks both dividers at 1.1 times that frequency (1555, 1610 and 1614 MHz at tt, ss_hot and ff_cold).
     - The ``div`` bench at every corner (``divider_count``).
   * - 19
     - At ss_hot in band 7 the DAC and V-to-I cascodes were out of saturation, so the integral and proportional gains dropped where the band search can put the loop.
     - moderate
     - Covered by the fix of finding 14. At ss_hot with band 7, code 1023 and the V-to-I at its limit the cascodes still sit at 0.93 to 0.94 of the model's Vdsat (listed).
     - ``k_dac_b7_khz`` beside ``k_dac_b4_khz`` in the ``osc`` bench at every corner.
   * - 20
     - The static error was the mean of the last ten errors of a wandering trajectory, with the accumulator still walking at ss_hot.
     - moderate
     - The static error and the wander are taken over every cycle from 32 cycles after the step to the end (more than 100), with the code's drift over that stretch. The preset comes from proportional-only runs of the loop deck, so the run starts where the integral path has nothing left to do, and at tt a second run starts two LSBs off and walks.
     - The ``loop`` bench (``static_error``, ``code_drift_lsb``, the ``walk_`` figures at tt).
   * - 21
     - Device bypass made the noiseless locked loop wander 13 to 21 ps rms and shifted the tuning runs' frequency by tens of LSBs.
     - serious
     - No device bypass in any deck that measures timing. The loop bench prints the wander about the mean over the settled cycles.
     - The project row ``locked_wander`` (at most 4 ps rms) at every corner, from the settling run in CI and from the whole transistor loop in ``make loop-full``.

A review of the calibrated loop, with short simulations at tt and a clean-clone CI run, added findings 22 to 29. Findings 28 (a known-answer check of the ring's noise) and 29 (the transistors' own trim against the model's) are listed in ``signoff/pending`` and have no row here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A band hop in tracking kicked every ring source. Band cells switched by their cascode gates put charge on VBPC and, through FAST, on the sources' gate line, and the free-running ring at tt ran 15.5 MHz (1.5 %) fast for microseconds after the hop.
     - serious
     - Each band cascode stays on VBPC and the cell's current is steered below it by a pair of lvt pmos switches, to IIN or to a dump at VSS, make-before-break. The model's ring carries the error that a hop leaves.
     - The transient hop testbench (``make hop-settle``, outside CI because a corner costs about 50 CPU minutes on a quiet machine): over the whole 5 us the steered ring stays within 3.2 LSBs up and 2.4 LSBs down at tt, 4.5 up and 3.7 down at ss_hot and 4.3 up and 3.5 down at ff_cold, against 146.6 LSBs at tt before (schematic of commit 1613d59, each hop a separate run; the row stays listed because CI does not run it). The ``hop`` bench (``band_hop``) at every corner, and the logic bench's drift case.
   * - 23
     - The budget linearises the detector at a time error of 3 ps while its own estimate at the detector is about 8 ps, so the integral path suppresses less low-frequency noise than designed, and the self-consistent jitter is about 9.2 to 9.6 ps.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 24
     - The jitter budget takes the DAC's LSB current from the DAC bench's poly-resistor reference, not from ``pll_bias``, which is 0.78 to 1.25 times the true figure over the corners.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 25
     - The comparison of model and transistors after a phase step cannot see the integral path.
     - moderate
     - Not fixed yet (listed). The walking run at tt is in place for a frequency-offset comparison.
     - None yet.
   * - 26
     - Supply-ripple jitter is taken on the free-running ring, while the locked loop's sensitivity at 10 MHz is about 1.2.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 27
     - Wall-clock limits inside the benches failed CI on a loaded machine, and the whole CI took 435 to 530 CPU minutes against 240 on a two-core machine.
     - serious
     - Every ngspice, Verilator and Icarus run is bounded by its simulated time or cycle count and by CPU seconds (RLIMIT_CPU) against a hang, and each bench's ``minutes`` is the only wall guard. The benches set their lines without reloading the kit, read free-running rings from 10 ns, take the ripple tone over two periods and use 16 and 12 kicks for the impulse sensitivity. Block and noise runs are kept in a store keyed by what they simulate, so a corner is characterised once and a planted fault reruns only the decks it touches. The loop runs in the two-run form, and the hop, mismatch, detector and ripple decks were cut to a third or a quarter of their cost. Every simulation but the noise analyses solves with KLU, the oscillator bench shares its runs with the characterisation, the block, ripple, divider and mismatch decks stop soon after what they read, and the sign-off runs one simulation for every two cores. With the ring and bias drawn, the benches simulate Magic's extraction with each array's parallel fingers joined into lines with m. The quiet clean-clone CI of commit c780d90 took 36.5 minutes and 141.7 CPU minutes, within 60 minutes and 240 CPU minutes.
     - The pytest cases of the CPU limit and of the run store, and the quiet clean-clone CI named in the README's cost section.

   * - 28
     - The random jitter rests on the impulse-sensitivity method, and no run checks the method against a known answer.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 29
     - The model's trim counts at codes 32 and 991 are not checked against the transistor ring, and from power-on at tt the transistors chose pump 14 and preset 848 where the model chose 17 and 861.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 30
     - A band hop stalls the ring. The dump switch, an lvt device as large as the ring switch with its gate at 0 V, holds com at 0.64 V, so while a cell's two switches overlap IIN drains into VSS. On the drawn ring a hop up from band 3, code 991 to band 4, code 296 leaves CK 2240 / 2453 / 1969 ps late at tt / ss_hot / ff_cold.
     - serious
     - Not fixed yet (listed).
     - None yet.
   * - 31
     - No bench or model can see the stall. The transient hop testbench's frequency windows start at FAST's release, the model's ring treats a hop as a frequency error alone, and the drift case holds no figure.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 32
     - The pending headroom row understates the band cells. At ss_hot, band 7, code 1023 with the V-to-I at its limit, the band cascodes sit at 0.82 of their Vdsat, because the steering switch drops 29 mV below them.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 33
     - The locked clock's supply-ripple jitter is over 30 ps at every corner if the loop's sensitivity of about 1.2 at 10 MHz scales the open-loop figure.
     - serious
     - Not fixed yet (listed).
     - None yet.
   * - 34
     - The settling run replaces the DAC and the V-to-I as well as the oscillator and dividers, so the spur, the static error and the wander never see the transistor DAC.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 35
     - The fixed band step of 695 codes leaves the drawn ring 10 to 16 LSBs off after a hop.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 36
     - The lock flag drops over a thousand times in the drift case while the loop follows the drift.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 37
     - The ``flow`` bench was stopped by its 40-minute limit on a loaded machine, so the CI's verdict depended on load.
     - moderate
     - Every bench's ``minutes`` stands at several times its loaded cost (the flow at 160 minutes, the loop and model at 240, the oscillator and ripple benches at 120), since it guards against a hang only.
     - The closing note's CI run.
   * - 38
     - The logic's power is taken at OpenSTA's default switching activity, not at its activity in tracking.
     - moderate
     - Not fixed yet (listed).
     - None yet.
   * - 39
     - On the constant-gm bias the drawn ring missed its range at -40 and 125 C, where calibration failed.
     - serious
     - Ring currents follow a threshold-referenced and constant-gm sum.
     - ``osc`` range, preset and cold-start rows at -40 and 125 C.
   * - 40
     - The run store shares block and noise runs between benches, so a bench's figure can come from another bench's run.
     - moderate
     - Not fixed yet (listed).
     - None yet.
