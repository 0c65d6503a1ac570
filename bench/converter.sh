#!/usr/bin/env bash
# Converter testbench run
set -euo pipefail

bench=converter
root=$(pwd)
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/bench/command.sh"
require_inputs

# Write stimulus
python3 "$root/bench/converter.py" prepare "$folder"

# Assemble deck
{
    echo "* neeradix converter at corner ${SIGNOFF_CORNER:-unknown}"
    macro_includes
    echo ".include $folder/stimulus.spice"
    echo ".end"
} > "$folder/converter.sp"

# Simulate
echo "simulating the converter at ${SIGNOFF_CORNER:-unknown}"
run_deck converter

# Measure
python3 "$root/bench/converter.py" analyse "$folder"

# Extract the model's parameters at this corner
bash "$root/bench/model_parameters.sh"

# Run the model on the same inputs
# Turn the model's noise off, because ngspice's devices are silent in transient.
echo "running the model at ${SIGNOFF_CORNER:-unknown}"
if ! iverilog -g2012 -s model_converter -o "$folder/model_converter.vvp" "$root"/rtl/*.sv \
    "$root/model/neeradix_adc.sv" "$root/bench/logic/model_converter.sv" > "$folder/model_build.log" 2>&1; then
    cat "$folder/model_build.log" >&2
    echo "$bench: the model does not build" >&2
    exit 1
fi
read -r -a parameters < "$folder/model.plusargs"
if ! vvp -n "$folder/model_converter.vvp" +noise_rms=0 "${parameters[@]}" +inputs="$folder/model_inputs.txt" \
    > "$folder/model.log" 2>&1; then
    tail -5 "$folder/model.log" >&2
    echo "$bench: the model run failed" >&2
    exit 1
fi
python3 "$root/bench/converter.py" compare "$folder"
