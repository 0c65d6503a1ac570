#!/usr/bin/env bash
# Routed logic testbench run
set -euo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# Record the bench's CPU time at exit
# The second line of times holds the CPU time of every child the bench waited
# for, its simulations included.
trap 'times > "$folder/bench.cpu"' EXIT
work=$folder/flow
reports=$work/timing
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/neeradix_logic/base
logs=$work/logs/sky130hd/neeradix_logic/base
flow_reports=$work/reports/sky130hd/neeradix_logic/base

# Build from source
rm -rf "$work"
mkdir -p "$reports"
/usr/bin/time -f "%U %S" -o "$folder/flow.cpu" bash "$root/flow/run.sh" "$work"
read -r user system < "$folder/flow.cpu"
echo "flow: one flow run used $(python3 -c "print(round(($user + $system) / 60, 1))") minutes of CPU time"

# Time each bounding library alone
# The flow repairs at ss -40 C and ff 100 C only. The other temperature end
# of each process is timed too, because which end is worse can change from
# path to path.
corners="ss_n40C_1v60 ss_100C_1v60 ff_100C_1v95 ff_n40C_1v95"
for corner in $corners; do
    for file in "$results/6_final.odb" "$results/6_final.spef" "$kit_lib/sky130_fd_sc_hd__$corner.lib"; do
        [[ -f $file ]] || { echo "flow: missing $file" >&2; exit 1; }
    done
    FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$root/flow/neeradix_logic.sdc FLOW_LIBERTY=$kit_lib/sky130_fd_sc_hd__$corner.lib \
    FLOW_REPORTS=$reports FLOW_CORNER=$corner \
        openroad -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$reports/$corner.log" 2>&1 || {
            tail -20 "$reports/$corner.log" >&2
            echo "flow: timing failed at $corner" >&2
            exit 1
        }
    if grep -qE "^\[ERROR|^Error" "$reports/$corner.log"; then
        grep -E "^\[ERROR|^Error" "$reports/$corner.log" | head -5 >&2
        echo "flow: timing reported an error at $corner" >&2
        exit 1
    fi
done

# Pair each co-simulated output drive with its Liberty corner
checks=()
while read -r process ohms liberty; do
    checks+=(--drive-check "$kit_lib/sky130_fd_sc_hd__$liberty.lib=$ohms")
done < <(python3 "$root/bench/timing.py" drives)
[[ ${#checks[@]} -gt 0 ]] || { echo "flow: no output drive to check" >&2; exit 1; }

# Read the figures
python3 "$root/bench/flow_report.py" \
    --timing "$reports" --corners "${corners// /,}" \
    --drc "$flow_reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" \
    --antenna "$flow_reports/drt_antennas.log" \
    --drivers "$reports/drivers.txt" \
    "${checks[@]}"
