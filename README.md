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

Each figure names the run that made it and whether it comes from the model, the schematic or the extracted layout. Only the schematic exists so far. The figures below are from `signoff sim signoff/pll.toml BENCH --corner CORNER` on the committed sources, and CI repeats every row at tt, ss_hot and ff_cold in `signoff run`.

RESULTS_TABLE

The transistor loop at tt (bench `loop`) CPU_LINE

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

Each block has its own bench (`make bias pfd cp bbpd dac vi ring div outbuf osc`, with `CORNER=ss_hot` or `CORNER=ff_cold` for the extremes). `make loop-behav` runs the behavioural loop around the real logic, and `make plots` draws the lock transient from the last `make loop`.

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
| pll_pfd | VDD VSS REF FB UP UPB DN DNB | Tristate PFD with a reset of about 130 ps |
| pll_cp | VDD VSS UP UPB DN DNB EN TRIM5..TRIM0 IB_CP VREF VPROP | Pump of (8 + TRIM) x 1.25 uA into R = 12 kOhm and C2 = 0.74 pF to VREF |
| pll_bbpd | VDD VSS REF FB EARLY | StrongARM latch on REF's rising edge and a hold latch; EARLY = 1 when FB leads |
| pll_dac | VDD VSS CODE9..CODE0 IB_DAC VBPC IOUT | 10-bit current-steering DAC, about 0.146 uA an LSB into the ring supply |
| pll_vi | VDD VSS VPROP VREF IB_VI VBPC IOUT | Degenerated pair, 100 uA at rest and 0.67 mA/V, bounded to 0 to 200 uA |
| pll_ring | VDD VSS BAND2..BAND0 IIN VBP VBPC CK CKB | Three current-fed stages, a 450 uA base source, a 3-bit band bank of 100 uA steps and a level restorer |
| pll_div2 | VDD VSS CK CKB EN Q QB | TSPC divide-by-2 |
| pll_div | VDD VSS CK SEL1 SEL0 EN Q | Divide by 8, 9 or 10 (SEL = 0, 1, 2) in a five-stage TSPC Johnson counter |
| pll_outbuf | VDD VSS CK CKB EN OUT | Tapered buffer into 0.5 pF |

The logic's co-simulation wrapper `pll_logic_cosim` takes one input vector (REF, FB, EARLY, RESUME, RESET_N) and gives one output vector (CODE, BAND, TRIM, SEL, the four enables, LOCK and LOSS_OF_LOCK). Its reset values are parameters, so the loop bench presets the band, the accumulator, the trim and the integral gain that the band search and trim will set once they are built.
