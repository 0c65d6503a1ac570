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

# Find each switch device's threshold at this corner
python3 "$root/bench/timing.py" thresholds "$SIGNOFF_HEADER" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}" > "$folder/thresholds.sp"
echo "finding the switch thresholds"
run_deck thresholds

# Equalise the summing nodes in one pulse of the short
{
    echo "* neeradix summing-node short"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat <<DECK
.include $root/bench/timing_short.sp
.control
set num_threads=1
run
let difference = v(sump) - v(sumn)
let half = v(sum_short) - v(vdda)/2
meas tran pulse_on when half=0 rise=1 from=34n
meas tran pulse_off when half=0 fall=1 from=34n
meas tran before find difference at=$&pulse_on
meas tran after find difference at=$&pulse_off
echo "short equalised before $&before after $&after on $&pulse_on off $&pulse_off"
.endc
.end
DECK
} > "$folder/equalise.sp"
echo "pulsing the summing-node short"
run_deck equalise

# Zero delay, then the logic's budget
simulate immediate 1p
simulate budget "$(python3 "$root/bench/timing.py" delay "$folder/immediate.txt")"

# Count early moves and stale lines
python3 "$root/bench/timing.py" report "$folder/thresholds.log" "$folder/immediate.txt" "$folder/budget.txt"
python3 "$root/bench/timing.py" equalised "$folder/equalise.log"
