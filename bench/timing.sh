#!/usr/bin/env bash
# Switch timing testbench run
set -euo pipefail

bench=timing
root=$(pwd)
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/bench/command.sh"
require_inputs
drive=$(python3 "$root/bench/timing.py" drive "${SIGNOFF_PROCESS:?SIGNOFF_PROCESS is not set}")

# Run once with a logic delay
simulate() {
    local name=$1 delay=$2
    {
        echo "* neeradix switch timing, logic delay $delay s"
        macro_includes
        cat <<DECK
.param logic_delay=$delay logic_drive=$drive
.option klu
.include $root/bench/timing_stimulus.sp
.control
set num_threads=1
* Keep trtol at 10, as the converter run does, not the 1 that ngspice sets for XSPICE decks
set xtrtol=10
save $(python3 "$root/bench/timing.py" lines)
run
wrdata $name.txt $(python3 "$root/bench/timing.py" lines)
.endc
.end
DECK
    } > "$folder/$name.sp"
    echo "simulating with a logic delay of $delay s"
    run_deck "$name"
}

# Zero delay, then the logic's budget
simulate immediate 1p
simulate budget "$(python3 "$root/bench/timing.py" delay "$folder/immediate.txt")"

# Count early moves and stale lines
python3 "$root/bench/timing.py" report "$folder/immediate.txt" "$folder/budget.txt"
