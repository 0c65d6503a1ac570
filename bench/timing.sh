#!/usr/bin/env bash
# Switch timing testbench run
set -euo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
logic=$root/build/logic/neeradix_cosim.vvp

# Check inputs
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$logic"; do
    [[ -f $file ]] || { echo "timing: missing $file (run make logic)" >&2; exit 1; }
done

# Run once with a logic delay
simulate() {
    local name=$1 delay=$2
    cat > "$folder/$name.sp" <<DECK
* neeradix switch timing, logic delay $delay s
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/residue_stage.sp
.include $root/circuits/adc_core.sp
.include $root/bench/logic_interface.sp
.model neeradix_logic_model d_cosim simulation="ivlng" sim_args=["$logic"]
.include $root/bench/fixture.sp
.param logic_delay=$delay
.option klu
.include $root/bench/timing_stimulus.sp
.control
set num_threads=1
set xtrtol=7
run
wrdata $name.txt $(python3 "$root/bench/timing.py" lines)
.endc
.end
DECK
    echo "simulating with a logic delay of $delay s"
    (cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1) || {
        tail -20 "$folder/$name.log" >&2
        echo "timing: ngspice failed" >&2
        exit 1
    }
    if grep -qiE "^(error|.*fatal)" "$folder/$name.log"; then
        echo "timing: ngspice reported an error in $name.log" >&2
        exit 1
    fi
}

# Zero delay, then half the gap
simulate immediate 1p
gap=$(python3 "$root/bench/timing.py" gap "$folder/immediate.txt")
simulate delayed "$(python3 -c "print(f'{$gap / 2:.4g}')")"

# Count early moves
python3 "$root/bench/timing.py" report "$folder/immediate.txt" "$folder/delayed.txt"
