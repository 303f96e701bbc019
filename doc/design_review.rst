Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a failing case that was worked by hand, its severity, the fix taken into the plan, and the test or run that covers it. A second reading of the plan added findings 10 to 13. "Pending" names the later part that will cover a finding, and each pending finding has a row in ``signoff/pending``.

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
     - Pending: the model bench (``pm_deg``) with the fixed ss_hot case.
   * - 2
     - A band step of 0.8 of the DAC span leaves 20 % overlap before the ring's sublinear law takes it below the limit.
     - serious
     - DAC span of 1.5 band steps (a third of a span overlaps). The band bank steps by 100 uA against a 150 uA DAC span.
     - The ``osc`` bench at every corner (``band_overlap``). The fixed-seed mismatch run of the band bank and DAC is pending.
   * - 3
     - The band search keeps a band that cannot reach the target, and a 64-cycle count cannot resolve the overlap.
     - serious
     - 128-cycle search counts, a preset outside codes 96 to 927 steps one band and trims again.
     - Pending: band search in the logic and its bench cases.
   * - 4
     - Trim counts at codes a quarter and three quarters apart over 256 cycles leave one count at 26 % of gain.
     - serious
     - Codes 32 and 991, 512-cycle counts, the pump request clamped up to 25 % beyond either end.
     - Pending: gain trim in the logic and its bench cases.
   * - 5
     - An exact lock count races with FB edges, so a locked loop with a period-3 early and late pattern never raises the flag.
     - serious
     - The FB count is Gray coded, read on the falling edge of the reference through two flip-flops, and lock accepts a count within one.
     - The logic's Icarus test (period-3 pattern, lock within 256 cycles) and the ``loop`` bench's lock flag.
   * - 6
     - A transistor loop that acquires from cold cannot stay under 30 minutes a corner.
     - serious
     - Resume loads band, codes, gain and the whole accumulator with its delta-sigma state. The preset code comes from the corner's own tuning runs, within two LSBs. The run is 6 us.
     - The ``loop`` bench prints its simulated time, time steps and CPU seconds.
   * - 7
     - The DAC is not monotonic at 100 kHz an LSB with small unary cells.
     - moderate
     - Unit sources of at least 20 um squared, binary LSBs split from unit cells.
     - Pending: a fixed-seed mismatch run of the DAC.
   * - 8
     - The delta-sigma carry at code 1023 wraps the DAC code to 0.
     - moderate
     - Accumulator and delta-sigma output clamp at 0 and 1023, and reaching a clamp is loss of lock.
     - The logic's Icarus test with the target at code 1023.5.
   * - 9
     - The dividers were rated below the ring's reachable frequency.
     - moderate
     - Both dividers rated at 1.1 times the ring's frequency at band 7, code 1023 and the V-to-I at its output limit.
     - The row ``divider_count`` (the ``div`` bench at 1.45 GHz, every corner).
   * - 10
     - After a calibration at -40 degrees and 1.71 V with a preset near code 100, heating to 125 degrees and 1.89 V can drive the accumulator to its clamp and lose lock in a running core clock.
     - serious
     - Pending: size the DAC span and the accepted preset window for the simulated drift over temperature and supply.
     - Pending: a model case that locks at one extreme and drifts to the other.
   * - 11
     - The jitter budget leaves out the bias generator, whose mirrored noise can use most of the limit.
     - serious
     - Pending: the noise of the bias generator, the DAC and the band bank carried to the ring current in ``jitter_ps``, with its own budget line.
     - Pending: the model bench.
   * - 12
     - No run checks the transistor divider at N = 16 or 18, so a decoding slip could lock at the wrong frequency with the lock flag set.
     - serious
     - Both dividers are rated at 1.45 GHz in, 1.1 times the ring's highest frequency (1313 MHz at ff_cold), and counted at all three ratios from the first period after enable.
     - The row ``divider_count`` of the project's configuration, on the ``div`` bench at every corner.
   * - 13
     - Acquisition can end its eightfold gain at the first reversal with the frequency still wrong, and 8 fractional bits truncate the step at a fast corner, so cold start can pass 100 us.
     - serious
     - Pending: more fractional bits and a longer high-gain phase, with ``lock_us`` the worst of several starting phases.
     - Pending: the sequencer and the model bench.
