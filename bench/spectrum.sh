#!/usr/bin/env bash
# Spectrum testbench run
set -euo pipefail

bench=spectrum
root=$(pwd)
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# Record the bench's CPU time at exit
# The second line of times holds the CPU time of every child the bench waited
# for, its simulations included.
trap 'times > "$folder/bench.cpu"' EXIT

# Take the long records when make spectrum asks for them
record=${NEERADIX_RECORD:-short}
[[ $record == short || $record == long ]] || { echo "$bench: NEERADIX_RECORD must be short or long" >&2; exit 1; }

# Model parameters at this corner
bash "$root/bench/model_parameters.sh"
[[ -s $folder/model.plusargs ]] || { echo "$bench: no model.plusargs" >&2; exit 1; }

# Build the model with the project's logic
for file in "$root/model/neeradix_adc.sv" "$root/bench/spectrum_record.sv"; do
    [[ -f $file ]] || { echo "$bench: missing $file" >&2; exit 1; }
done
iverilog -g2012 -s spectrum_record -o "$folder/spectrum.vvp" \
    "$root"/rtl/*.sv "$root/model/neeradix_adc.sv" "$root/bench/spectrum_record.sv"

# Run one record on the model
run_record() {
    local kind=$1 file=$2 user system
    local arguments
    arguments="$(cat "$folder/model.plusargs") $(python3 "$root/bench/spectrum.py" plusargs "$kind" "$folder/$file")"
    echo "running the $kind record on the model"
    # shellcheck disable=SC2086
    if ! /usr/bin/time -f "%U %S" -o "$folder/$kind.cpu" vvp -n "$folder/spectrum.vvp" $arguments > "$folder/$kind.log" 2>&1; then
        tail -5 "$folder/$kind.log" >&2
        echo "$bench: the $kind record failed" >&2
        exit 1
    fi
    grep "^spectrum_record" "$folder/$kind.log"
    read -r user system < "$folder/$kind.cpu"
    echo "$kind record used $(python3 -c "print(round(($user + $system) / 60, 1))") minutes of CPU time"
}

if [[ $record == long ]]; then
    run_record long record.txt
    run_record density density.txt
    python3 "$root/bench/spectrum.py" analyse "$folder" --long
else
    run_record short record.txt
    python3 "$root/bench/spectrum.py" analyse "$folder"
fi
