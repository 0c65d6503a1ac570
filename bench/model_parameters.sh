#!/usr/bin/env bash
# Model parameter runs
set -euo pipefail

bench=${bench:-model_parameters}
root=$(pwd)
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/bench/command.sh"
require_inputs

# Write decks
python3 "$root/bench/model_parameters.py" decks "$folder"

# Simulate each block
for deck in stage levels gain comparator noise; do
    echo "simulating parameters_$deck.sp at ${SIGNOFF_CORNER:-unknown}"
    run_deck "parameters_$deck"
done

# Write model.plusargs and model_parameters.txt
python3 "$root/bench/model_parameters.py" analyse "$folder"
