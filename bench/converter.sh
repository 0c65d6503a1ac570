#!/usr/bin/env bash
# Converter testbench run
set -euo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
logic=$root/build/logic/neeradix_cosim.vvp

# Check inputs
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$logic"; do
    [[ -f $file ]] || { echo "converter: missing $file (run make logic)" >&2; exit 1; }
done

# Write stimulus
python3 "$root/bench/converter.py" prepare "$folder"

# Assemble deck
cat > "$folder/converter.sp" <<DECK
* neeradix converter at corner ${SIGNOFF_CORNER:-unknown}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/residue_stage.sp
.include $root/circuits/adc_core.sp
.include $root/bench/logic_interface.sp
.model neeradix_logic_model d_cosim simulation="ivlng" sim_args=["$logic"]
.include $root/bench/fixture.sp
.include $folder/stimulus.spice
.end
DECK

# Simulate
echo "simulating the converter at ${SIGNOFF_CORNER:-unknown}"
cd "$folder"
if ! /usr/bin/time -f "%U %S" -o cpu_seconds.txt ngspice -b converter.sp > ngspice.log 2>&1; then
    tail -20 ngspice.log >&2
    echo "converter: ngspice failed" >&2
    exit 1
fi
if grep -qiE "^(error|.*fatal)" ngspice.log; then
    grep -iE "^(error|.*fatal)" ngspice.log | head -5 >&2
    echo "converter: ngspice reported an error" >&2
    exit 1
fi
read -r user system < cpu_seconds.txt
echo "ngspice used $(python3 -c "print(round(($user + $system) / 60, 1))") minutes of CPU time"

# Measure
cd "$root"
python3 "$root/bench/converter.py" analyse "$folder"
