#!/usr/bin/env bash
# Logic testbench run
set -euo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# Record the bench's CPU time at exit
# The second line of times holds the CPU time of every child the bench waited
# for, its simulations included.
trap 'times > "$folder/bench.cpu"' EXIT
sources=("$root"/rtl/*.sv "$root/model/neeradix_adc.sv")

# Build both testbenches
for top in model_tb reset_tb; do
    echo "logic: building $top"
    if ! iverilog -g2012 -s "$top" -o "$folder/$top.vvp" "${sources[@]}" "$root/bench/logic/$top.sv" \
        > "$folder/$top.build.log" 2>&1; then
        cat "$folder/$top.build.log" >&2
        echo "logic: $top does not build" >&2
        exit 1
    fi
done

# Run one case into NAME.log
run() {
    local name=$1 program=$2
    shift 2
    echo "logic: running $name"
    if ! vvp -n "$folder/$program" "$@" > "$folder/$name.log" 2>&1; then
        tail -5 "$folder/$name.log" >&2
        echo "logic: $name exited with an error" >&2
        exit 1
    fi
    grep -E "^(PASS|FAIL)|^unknown output" "$folder/$name.log" || true
}

# Model cases
# The OTA offset of 7.8 mV is the 3-sigma input offset of the stage
# mismatch run (30 samples). The mismatched stage spreads the banks' radix
# by 1.3% with DAC steps of (radix - 1) Vr.
run typical model_tb.vvp +case=typical
run offset_positive model_tb.vvp +case=offset +input_offset=7.8e-3
run offset_negative model_tb.vvp +case=offset +input_offset=-7.8e-3
run powerdown model_tb.vvp +case=powerdown +noise_rms=0
run mismatch model_tb.vvp +case=mismatch +radix_a=1.915 +radix_b=1.94 +dac_a=0.5673 +dac_b=0.5828 \
    +threshold_a=6e-3 +threshold_b=-6e-3 +comparator_offset=9e-3 +input_offset=3e-3
run noise model_tb.vvp +case=noise +noise_rms=2.34375e-3

# Reset test
run reset reset_tb.vvp

# Refuse a garbled parameter
echo "logic: running garbled_parameter"
missed=1
if ! vvp -n "$folder/model_tb.vvp" +case=typical +radix_a=1.9x > "$folder/garbled_parameter.out" 2>&1 \
    && grep -q "+radix_a=1.9x is not a number" "$folder/garbled_parameter.out"; then
    missed=0
fi
echo "$([ $missed -eq 0 ] && echo PASS || echo FAIL): the model stops on +radix_a=1.9x"
printf 'failures = %d\nmodel testbench done\n' "$missed" > "$folder/garbled_parameter.log"

# Figures
python3 "$root/bench/logic/summary.py" "$folder" typical offset_positive offset_negative powerdown mismatch \
    noise garbled_parameter reset:reset
