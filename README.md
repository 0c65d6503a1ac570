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
calibrated. With cal_avg = 0 it takes 222 cycles (37 µs) from reset release
to the first conversion. The first valid after a power-down comes 16 clock
edges after pd is released.

## Results

Every figure below comes from one whole `signoff run signoff/neeradix.toml`
on the transistor netlists of `circuits/` with estimated wire loads
(schematic). Nothing is extracted from a layout yet, and the model is not built
yet, so its rows are not measured.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Calibrated error over six DC inputs, typical corner | ≤ 3 LSB | 2.13 LSB | tt | schematic |
| Calibrated error over six DC inputs, every corner | ≤ 3 LSB | 2.13 LSB | tt (slow 1.00, fast 1.67) | schematic |
| Calibrated error with mismatch, 3 samples | ≤ 3 LSB | 2.47 LSB | tt, sample 3 | schematic |
| Active power of the analog blocks | ≤ 3 mW | 0.58 mW | tt | schematic |
| Wake-up to a conversion within 1 LSB | ≤ 3 µs | 2.67 µs | slow | schematic |
| Power-down current, five pins | ≤ 2 µA | 0.10 µA | fast, 85 °C | schematic |
| Residue settling to 0.1% | ≤ 70 ns | 40.4 ns | fast | schematic, not yet extracted |
| Comparator offset σ, 30 samples | ≤ 5 mV | 2.72 mV | tt | schematic |
| OTA phase margin, hold and amplify | ≥ 60° | 78.8° | slow | schematic |
| CMFB phase margin, hold and amplify | ≥ 45° | 83.2° | tt | schematic |
| Gate-line moves before the top plate opens | 0 | 0 | tt | schematic |
| Model against transistors | ≤ 2 LSB | not measured | | model not built |
| SNDR near Nyquist | ≥ 56 dB | not measured | | model not built |
| SFDR near Nyquist (stretch) | ≥ 68 dB | not measured | | model not built |
| Logic bench and reset test | 0 | not measured | | bench not built |
| Routed logic slack and violations | ≥ 0 ns, 0 | not measured | | flow not built |

One converter run (calibration, six conversions, power-down and three
conversions, 61 µs of transient) took 16.8 minutes of CPU time at the slow
corner when run alone with `signoff sim signoff/neeradix.toml converter
--corner slow --samples 0`, and 22 to 26 minutes each when eight simulations
shared the machine in the whole run.

At tt and fast the six codes lie on a line about 0.4% steeper than the ideal
one, which makes up most of the 2.1 LSB at tt; at slow it is absent. Runs with
reltol 1e-4 and 3e-4 gave the same codes, so it is not numerical, and its
cause has not been found yet.

Everything that is not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.

## Getting started

On a fresh machine these two commands do all the set-up and runs:

| Command | What it does |
|---|---|
| `make typ` | one calibration, then six DC conversions, power-down and wake-up of the whole converter on transistors at the typical corner |
| `make test` | the tests of the project's own code: measurements, logic testbench, synthesis check |

Other targets: `make corners` (converter and comparator at tt, slow and fast),
`make mc` (converter with 3 mismatch samples, comparator with 30), `make synth`
and `make signoff`.

## Required tools

ngspice 45 with d_cosim and its Icarus shim, Icarus Verilog, Yosys with
read_slang, python3, make and patch, and the sky130A PDK under `$PDK_ROOT`.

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
| `bench/` | testbenches, their stimulus and measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, the logic testbench and the planted faults |
| `doc/` | block ports, design review and design failures |
