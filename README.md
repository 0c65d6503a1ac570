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

## Results

Every figure names the run that made it. "Schematic" means the transistor
netlists of `circuits/` with estimated wire loads; nothing is extracted from a
layout yet, and the model is not built yet.

| Row | Limit | Result | Source | Run |
|---|---|---|---|---|
| Calibrated error, six DC inputs, tt | ≤ 3 LSB | see below | schematic | `make typ` |

The complete list of rows, with the ones not met yet and the reason, is printed
by CI from `signoff/pending`.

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
