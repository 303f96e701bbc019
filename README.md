# cordon-pll

cordon-pll is a clock-multiplying PLL for the core clock of a many-core accelerator on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 16, 18 or 20 to give 800 MHz, 900 MHz or 1.0 GHz with a 2 MHz loop bandwidth, and it shares its supply with the accelerator's logic. The loop is a hybrid. A tristate PFD and charge pump form a linear proportional path into a res_high_po resistor and a MIM ripple capacitor, while a sense-amplifier bang-bang detector drives a digital accumulator that takes the place of the integrating capacitor. A current-steering DAC turns the accumulator into ring current, and a gain trim holds the phase margin although the ring's gain spreads four to six times over corners.

```
 REF --+--> PFD --> pump (trim) --> R || C2 --> V-to-I --+
       |                                                 v  current sum into the ring's virtual supply
       +--> BBPD --> logic: accumulator, delta-sigma --> DAC --> ring (3 stages, 3-bit bands) --> buffer --> CLK_OUT
              ^                                                    |
 FB ----------+------------- /8, /9, /10 <--- TSPC /2 <------------+
```

## Results

Figures come from the schematic with junction areas and estimated wire loads, in the `signoff run signoff/pll.toml` that CI made on commit c1c8d4f, in a clean clone with an empty HOME. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

| Row of the specification | Limit | Figure | Corner | From | Run |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency (band 0, code 0) | at most 800 MHz | 602.8 / 643.5 / 609.7 MHz | tt / ss_hot / ff_cold | schematic | bench `osc` |
| Highest frequency (band 7, code 1023) | at least 1000 MHz | 1257.0 / 1263.4 / 1313.2 MHz | tt / ss_hot / ff_cold | schematic | bench `osc` |
| Least overlap of adjacent bands | at least 20 % of a band | 33.3 / 36.0 / 30.7 % | tt / ss_hot / ff_cold | schematic | bench `osc` |
| Phase margin after trim | at least 50 degrees | pending | | model | the model is not built yet |
| Random jitter, 10 kHz to 25 MHz | at most 12 ps rms (stretch 9) | pending | | model | the model is not built yet |
| Supply-ripple jitter | at most 30 ps pk-pk (stretch 15) | pending | | schematic | the ripple bench is not built yet |
| Reference spur after trim | at most -32 dBc | -48.1 / -42.7 / -55.3 dBc | tt / ss_hot / ff_cold | schematic | bench `loop` |
| Static phase error of the loop | at most 50 ps | 12.6 / 20.5 / 21.4 ps | tt / ss_hot / ff_cold | schematic | bench `loop` |
| Detector offset, one sigma over 30 mismatch samples | at most 16.67 ps | 1.67 ps | tt | schematic | bench `bbpd` |
| Static error plus three sigma of offset | at most 50 ps | 26.4 ps | worst corner | schematic | benches `loop` and `bbpd` |
| Cold-start lock with band search and trim | at most 100 us | pending | | model | the sequencer and model are not built yet |
| Power at 1.0 GHz | at most 14 mW | 5.35 mW | tt | schematic | bench `loop` |
| Lock of the transistor loop at tt | locked | locked, worst error -33 ps | tt | schematic | bench `loop` |
| Lock of the transistor loop at every corner | locked | locked / not locked (flag low, worst error 38 ps) / locked | tt / ss_hot / ff_cold | schematic | bench `loop` |
| Model against transistors on a phase step | at most 20 % | pending | | model and schematic | the model is not built yet |
| Logic bench, reset test and flow | no failure, no unknown output, no negative slack | pending | | | not built yet |
| Divider count at 1.45 GHz in, all three ratios (project row) | no error | 0 errors | tt / ss_hot / ff_cold | schematic | bench `div` |

The loop bench tunes the ring against the integral code with the pump off, presets the code within two LSBs, and runs the loop for 6 us from resume with a 0.5 ns phase error and a 300 ps reference step at 3.5 us. Locked means that every REF-to-FB error of the last ten reference cycles lies within 100 ps, that the output's mean period over them is within 0.1 % of 1 ns, and that the logic's lock flag is set. The spur is the reference-rate sideband of the output's time-interval error over the same ten cycles.

The plot below is drawn by `scripts/plot_lock.py` from the typical loop run of that CI run.

![Lock transient of the transistor loop at tt](doc/lock_transient.png)

## Cost of a simulation

A time step of the ring with its bias and both dividers (140 transistors, bench `cost`) at 50 steps a cycle took 2.1 ms of CPU, about 15 us for each transistor, because the kit's model gives every transistor a body-resistance network and drain and source resistances. The loop has 365 transistors, so the estimate was 5.5 ms a step, or 28 minutes for the 300,000 steps of a 6 us run. In CI, with the three corners running at once, the typical run took 305,842 time steps and 2,763 s of CPU (46 minutes), and the tuning runs before it another 223 s. The slow and fast corners took 2,683 s and 3,046 s. That is over the 30 minutes that a corner may take, so the specification's two-run form is due and is listed in `signoff/pending`. The attempts to shorten the run are in the failure log.

## Running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in `signoff/pending`.

Set up and run the main job, the closed transistor loop at the typical corner:

```
make venv
make loop
```

Run the tests and the whole sign-off, as CI does:

```
make test
signoff run signoff/pll.toml
```

Each block has its own bench (`make bias pfd cp bbpd dac vi ring div outbuf osc cost`, with `CORNER=ss_hot` or `CORNER=ff_cold` for the extremes). `make loop-behav` runs the behavioural loop around the real logic, and `make plots` draws the lock transient from the last `make loop`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `spice/` | One hand-written subcircuit a block, and `pll_top`, which only connects them |
| `rtl/` | The loop logic in SystemVerilog and its d_cosim wrapper |
| `bench/` | ngspice decks: one a block, the oscillator bench, the transistor loop and the behavioural loop |
| `cordon/` | The loop bench's script and its measurements (edges, static error, spur, lock, power) |
| `tests/` | pytest tests of the measurements and the logic's Icarus testbench |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | The design review table, the failure log and plots |

## Blocks

| Block | Ports | Function |
| --- | --- | --- |
| pll_bias | VDD VSS EN IB_CP IB_DAC IB_VI VBP VBPC VBN VBNC VREF | Constant-gm reference with start-up, three 10 uA sinks, cascode biases and the mid-supply VREF |
| pll_pfd | VDD VSS REF FB UP UPB DN DNB | Tristate PFD with a reset of about 117 ps at tt |
| pll_cp | VDD VSS UP UPB DN DNB EN TRIM5..TRIM0 IB_CP VREF VPROP | Pump of (8 + TRIM) x 1.25 uA into R = 12 kOhm and C2 = 0.74 pF to VREF |
| pll_bbpd | VDD VSS REF FB EARLY | StrongARM latch on REF's rising edge and a hold latch; EARLY = 1 when FB leads |
| pll_dac | VDD VSS CODE9..CODE0 IB_DAC VBPC IOUT | 10-bit current-steering DAC, about 0.146 uA an LSB into the ring supply |
| pll_vi | VDD VSS VPROP VREF IB_VI VBPC IOUT | Degenerated pair, 100 uA at rest and 0.67 mA/V, bounded to 0 to 200 uA |
| pll_ring | VDD VSS BAND2..BAND0 IIN VBP VBPC CK CKB | Three current-fed stages, a 450 uA base source, a 3-bit band bank of 100 uA steps and a level restorer |
| pll_div2 | VDD VSS CK CKB EN Q QB | TSPC divide-by-2 |
| pll_div | VDD VSS CK SEL1 SEL0 EN Q | Divide by 8, 9 or 10 (SEL = 0, 1, 2) in a five-stage TSPC Johnson counter |
| pll_outbuf | VDD VSS CK CKB EN OUT | Tapered buffer into 0.5 pF |

The logic's co-simulation wrapper `pll_logic_cosim` takes one input vector (REF, FB, EARLY, RESUME, RESET_N) and gives one output vector (CODE, BAND, TRIM, SEL, the four enables, LOCK and LOSS_OF_LOCK). Its reset values are parameters, so the loop bench presets the band, the accumulator, the trim and the integral gain that the band search and trim will set once they are built.
