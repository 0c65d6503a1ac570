# neeradix

neeradix is a 10-bit, 500 kS/s cyclic ADC hard macro for the I/Q baseband of a
SKY130 low-power radio receiver. One switched-capacitor residue stage with a
gain of 27/14 = 1.93 is used eleven times per conversion, and one StrongARM
comparator takes one decision per cycle of the 6 MHz clock. Because the gain is
below 2, a wrong decision near the threshold stays inside the next residue's
range, and the logic reconstructs the code from weights that the converter
measures on itself (accuracy-bootstrapped digital self-calibration). The weight
register sits on the always-on supply, so the macro can be powered down between
packets and wakes up without recalibrating.

```
                 vrefp vrefn vcm            ibias
                   |     |    |               |
 vinp ---+   +-----+-----+----+----+    +-----+------+
 vinn ---+-->| sampling switches   |    | bias mirror|
             |   capacitor array   |    +-----+------+
             |   (banks A and B,   |          | vbn vbnc vbp vbpc
             |    Cs:Cf = 13:14)   |    +-----+------+
             |        |  ^         |--->| OTA + SC   |---+--> outp, outn
             +--------+--+---------+    |   CMFB     |   |
                      |  |              +------------+   v
              gate lines (34)                        comparator
                      |                                  | decision
             +--------+---------+                        v
 clk ------->| clock generator  |<-- controls (17) --+-------------+
             | phases, gap      |<-- pd, cmfb reset -| neeradix    |--> code[9:0]
             | latches, drivers |                    | logic (vddd)|--> valid
             +------------------+      clk, pd, ---->| calibration |
                                       rst_n, cal_avg+-------------+
```

## Ports

The analog macro is `adc_core` and the logic is `neeradix_logic`; their inner
ports, the switch controls and the cycle tables are in `doc/blocks.rst`.

| Port | Direction | Description |
|---|---|---|
| vdda, vss | supply | analog supply 1.71 to 1.89 V, one ground |
| vddd | supply | always-on supply of the logic and its weight register |
| vinp, vinn | in | input, 1.2 Vpp differential about 0.9 V |
| vrefp, vrefn, vcm | in | references 1.21, 0.59 and 0.9 V (Vr = 0.62 V) |
| ibias | in | 10 µA bias current |
| clk | in | 6 MHz, 12 cycles per conversion |
| pd | in | power-down, high active, asynchronous to clk |
| rst_n | in | low resets the logic and loads the nominal weights |
| cal_avg[1:0] | in | calibration average count 4^cal_avg |
| code[9:0] | out | offset binary, 512 at zero input |
| valid | out | high for one cycle when code is new |

Calibration starts by itself whenever pd is low and the weights are not
calibrated. With cal_avg = 0 it takes 237 cycles (39.5 µs) from reset release
to the first conversion. The first valid after a power-down comes 16 clock
edges after pd is released.

## Results

The datasheet (`doc/datasheet.rst`) gives the macro's timing and its
electrical characteristics over the corners. Every figure below comes from one
whole `signoff run` of `signoff/neeradix.toml` and `signoff/residue_stage.toml`
by `.ci/run` on a clean clone of commit 83e3fc4 with an empty HOME. It ended
in `SIGNOFF OPEN` for `signoff/neeradix.toml`, because the two bank offset
rows are missed and stand in `signoff/pending`, and `SIGNOFF PASS` for
`signoff/residue_stage.toml`. "Drawn stage" means that the residue stage (OTA,
CMFB and capacitor array) was simulated as the extraction of its drawn layout,
and the other blocks as their schematics with estimated wire loads. "Model"
means the real-number model with its parameters from block simulations of the
drawn stage at the same corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Calibrated error over six DC inputs, typical corner | ≤ 3 LSB | 0.67 LSB | tt | drawn stage |
| Calibrated error over six DC inputs, every corner | ≤ 3 LSB | 1.33 LSB | slow (tt 0.67, fast 0.67) | drawn stage |
| Calibrated error with mismatch, 3 samples | ≤ 3 LSB | 0.67 LSB | tt, sample 3 | drawn stage |
| Calibrated error at ff, 85 °C, 1.71 V (own row) | ≤ 3 LSB | 0.67 LSB | fast at 1.71 V | drawn stage |
| Model against transistors, each DC input | ≤ 2 LSB | 1 LSB | slow and fast (tt 0) | model and drawn stage |
| SNDR near Nyquist at −0.5 dBFS, cal_avg = 2 | ≥ 56 dB | 57.88 dB | fast (tt 58.36, slow 58.90) | model |
| SFDR near Nyquist (stretch) | ≥ 68 dB | 80.33 dB | tt (slow 82.09, fast 81.53) | model |
| Active power of the analog blocks | ≤ 3 mW | 0.74 mW | tt | drawn stage |
| Wake-up to a conversion within 1 LSB | ≤ 3 µs | 2.67 µs | every corner | drawn stage |
| Power-down current, five pins | ≤ 2 µA | 0.12 µA | fast | drawn stage |
| Residue settling to 0.1%, whole macro | ≤ 70 ns | 52.4 ns | slow | drawn stage |
| Stage settling with mismatch, 30 samples (own row) | ≤ 70 ns | 51.1 ns | tt | drawn stage |
| Hold gain, slope over ±0.2988 V (own row) | 0.999 to 1.001 | 0.99940 | slow | drawn stage |
| Input offset, 3σ of 30 samples (own row) | ±20 mV | 10.1 mV | tt | drawn stage |
| Offset each bank adds to the residue, 3σ of 30 samples (own rows) | ±15.5 mV | **19.1 mV (A), 19.0 mV (B), missed** | tt | drawn stage |
| Comparator offset σ, 30 samples | ≤ 5 mV | 2.55 mV | tt | schematic |
| OTA phase margin, hold and amplify | ≥ 60° | 81.1° | fast | drawn stage |
| CMFB phase margin, hold and amplify | ≥ 45° | 84.1° | fast | drawn stage |
| OTA gain at the swing ends, hold and amplify (own row) | ≥ 66 dB | 69.5 dB | fast | drawn stage |
| Switch time constants, loop and input, and at vcm (own rows) | ≤ 2 ns, ≤ 5 ns | see the datasheet | slow | schematic |
| Gate-line moves before the top plate opens, stale lines at the 3.9 ns budget, short overlaps (own rows) | 0 | 0 | every corner and ff, −40 °C, 1.89 V | drawn stage |
| Summing-node short's share left after its pulse (own rows) | ≤ 1% | 0.20% | slow | schematic |
| Wake-up with the CMFB capacitors at 0 V, vdda or across the rails (own row) | ≤ 1 LSB | 0.022 LSB | tt | drawn stage |
| Failures of the logic bench around the model | 0 | 0 | | model and logic, Icarus |
| Unknown outputs after reset, Icarus | 0 | 0 | | logic, Icarus |
| Setup slack of the routed logic, 5% derate | ≥ 0 ns | 0.437 ns | ss, −40 °C, 1.60 V Liberty | routed logic |
| Hold slack of the routed logic, 5% derate | ≥ 0 ns | 0.218 ns | ff, −40 °C, 1.95 V Liberty | routed logic |
| Routing violations | 0 | 0 | | routed logic |

The offset that each bank adds to the residue is missed since the stage bench
drives its switches through the clock generator: the summing-node short
clears the OTA offset's charge in every gap, so each millivolt of OTA offset
moves a bank's offset by about 4.1 mV (Design failures, Sampling switches and
residue stage). With the comparator's 7.9 mV at 3σ added in quadrature, the
bank offsets stay inside the 21.6 mV of redundancy, and calibration measures
them. The residue stage itself passes KLayout's and Magic's design rules with
no error, matches its schematic in LVS, and the planted missing via3 on a
summing node is caught by LVS. The planted faults of `signoff/neeradix.toml`
are caught: the bias switch removed (power-down current), the input select's
PMOS left out (SNDR on the model at slow) and the forced decision's sign
inverted in the logic (logic bench).

Outside CI, the whole converter with its logic at the 3.9 ns budget
calibrated to 0.67 LSB at ff, −40 °C, 1.89 V (crossing corner fast_cold,
where the shorter gap of the earlier clock generator gave 468 LSB).

## Simulation time

`.ci/run` prints the CPU minutes of every bench from the CPU records in its
run folders, and the rest of each `signoff run` (faults, layout checks and
signoff's own work). The table below is from the run named above, with 8
runs at a time on 8 cores, which also lengthens each run's CPU time.

| Bench | Runs | CPU minutes |
|---|---|---|
| converter | 7 | 209.6 |
| stage | 30 | 56.5 |
| flow | 1 | 23.9 |
| timing | 4 | 23.8 |
| spectrum | 3 | 12.9 |
| wake | 3 | 11.5 |
| settling | 3 | 9.9 |
| comparator | 30 | 7.3 |
| powerdown | 3 | 2.8 |
| loop | 3 | 1.0 |
| logic | 1 | 0.2 |
| switches | 3 | 0.1 |
| faults, layout checks and signoff's own work | | 16.5 |
| `signoff/neeradix.toml`, 56.5 minutes of wall time | | 375.8 |
| `signoff/residue_stage.toml` (stage 6.8), 2.6 minutes of wall time | | 7.4 |
| both, about 61 minutes of wall time for the whole `.ci/run` | | 383.2 |

A whole run is well above the 150 CPU minutes that a 2-core CI machine can
carry within its 120 minutes, so `cpu_budget` stands in `signoff/pending`.
The seven converter runs are most of it. The stage bench and the model's
parameter decks now simulate the clock generator, which made each stage
sample about twice as long. The logic routes in about 24 CPU minutes instead
of 39, and a converter run with the stage's fingers merged in its extraction
took 0.79 of the landed run side by side, but that netlist moved the stage's
mismatch offsets and is not used (Design failures, Converter testbench).

## Gain slope

The first landing's six codes lay on a line 0.4% steeper than ideal, and
after the first fix 0.55% shallower. Two causes were found and fixed. The
20/20 µm top-plate switches to vcm left a share of their channel charge on the
sampled input that followed the input level, and are now 4/4 µm. The summing
nodes, which float on the OTA's 0.43 pF of input gate in the gap, carried the
leaving bank's top_sum charge into the next residue. Calibration measured the
smaller radix (1.918 at ff, 85 °C, 1.71 V), and normalising the weights to full
scale then shrank every code. The clock generator now shorts the summing nodes
in each gap where the bank changes (`doc/blocks.rst`). With both fixes the
calibrated radix is 1.927, and the calibrated error in the run of commit 996ac5c was
0.73 LSB at tt and 0.53 LSB at ff, 85 °C, 1.71 V. What remains of the slope
at slow (1.33 LSB) is the OTA's finite gain in the hold and in the
normalisation, as budgeted in the design review.

Everything that is not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.

## Getting started

On a fresh machine these two commands do all the set-up and runs:

| Command | What it does |
|---|---|
| `make typ` | one calibration, then six DC conversions, power-down and wake-up of the whole converter on transistors at the typical corner, and the same at 1.71 V for the row held at that supply |
| `make test` | the tests of the project's own code: measurements, logic testbench, synthesis check |

Other targets:

| Command | What it does |
|---|---|
| `make corners` | converter at tt, slow and fast, then the comparator and stage benches |
| `make mc` | converter with 3 mismatch samples, comparator and stage with 30 |
| `make crossings` | the shortest bench of each block at the crossing corners of `crossings/`, outside CI |
| `make layout` | draws the residue stage into `build/layout/residue_stage.gds` |
| `make pex` | extracts the layout and prints its settling beside the schematic's |
| `make synth` | synthesis check of the logic |
| `make model` | the self-checking testbench and reset test around the real-number model |
| `make spectrum` | long calibrated sine records and code density on the model at tt, slow and fast, into `doc/spectrum_results.txt` |
| `make flow` | the logic through the stock OpenROAD flow, with its slack and violations |
| `make plots` | the datasheet's plots from the last `make spectrum` and whole sign-off run |

## Required tools

ngspice 45 with d_cosim and its Icarus shim, Icarus Verilog, Yosys with
read_slang, Magic, Netgen, KLayout with its Python module under `$PYTHON_EXE`,
python3 with NumPy, make and patch, OpenROAD-flow-scripts under `$FLOW_HOME`,
and the sky130A PDK under `$PDK_ROOT`. `make plots`, which is not part of CI,
also needs Debian's python3-numpy and python3-matplotlib under
`/usr/bin/python3`.

The sign-off command `signoff` is required. It runs every bench at the typical,
slow and fast corners, with mismatch samples where a row asks for them, and
judges each figure against the specification. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the levels `residue_stage` and `adc_core` |
| `rtl/` | the logic, `neeradix_logic` |
| `model/` | the real-number model `neeradix_adc` for chip simulations |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the logic |
| `bench/` | testbenches, their stimulus and measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, the logic testbench and the planted faults |
| `layout/` | the residue stage's layout script and its picture's generator |
| `crossings/` | the crossing corners, run by `make crossings` outside CI |
| `doc/` | datasheet, block ports, model, spectrum, design review, design failures, and the plots with their generator |
