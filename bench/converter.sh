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
