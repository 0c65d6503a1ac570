# Command testbench helpers
# Sourced by the command benches, which set bench, root and folder first.

logic=$root/build/logic/neeradix_cosim.vvp

# Record the bench's CPU time at exit
# The second line of times holds the CPU time of every child the bench waited
# for, its simulations included.
trap 'times > "$folder/bench.cpu"' EXIT

# Check inputs
require_inputs() {
    local file
    for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$logic"; do
        [[ -f $file ]] || { echo "$bench: missing $file (run make logic)" >&2; exit 1; }
    done
}

# Print the macro and logic part of a deck
macro_includes() {
    cat <<DECK
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/adc_core.sp
.include $root/bench/logic_interface.sp
.model neeradix_logic_model d_cosim simulation="ivlng" sim_args=["$logic"]
.include $root/bench/fixture.sp
DECK
}

# Run folder/NAME.sp into NAME.log and report its CPU time
run_deck() {
    local name=$1 user system
    if ! (cd "$folder" && /usr/bin/time -f "%U %S" -o "$name.cpu" ngspice -b "$name.sp" > "$name.log" 2>&1); then
        tail -20 "$folder/$name.log" >&2
        echo "$bench: ngspice failed on $name.sp" >&2
        exit 1
    fi
    if grep -qiE "^(error|.*fatal)" "$folder/$name.log"; then
        grep -iE "^(error|.*fatal)" "$folder/$name.log" | head -5 >&2
        echo "$bench: ngspice reported an error in $name.log" >&2
        exit 1
    fi
    read -r user system < "$folder/$name.cpu"
    echo "$name.sp used $(python3 -c "print(round(($user + $system) / 60, 1))") minutes of CPU time"
}
