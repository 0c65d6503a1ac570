#!/bin/bash
# Logic testbench and d_cosim smoke run
set -euo pipefail

cd "$(dirname "$0")/../.."
mkdir -p build/logic
status=0

# Build and run the testbench
echo "run.sh: building the logic testbench"
iverilog -g2012 -o build/logic/neeradix_logic_tb.vvp -s neeradix_logic_tb \
    rtl/*.sv tests/logic/stage_model.sv tests/logic/neeradix_logic_tb.sv
echo "run.sh: running the logic testbench"
if ! vvp -n build/logic/neeradix_logic_tb.vvp 2>&1 | tee build/logic/neeradix_logic_tb.log; then
    echo "run.sh: testbench exited with an error"
    status=1
fi
if ! grep -qx "logic testbench: PASS" build/logic/neeradix_logic_tb.log \
    || grep -q "^FAIL" build/logic/neeradix_logic_tb.log; then
    echo "run.sh: testbench did not pass"
    status=1
fi

# Build the co-simulation model and check its vector mapping in ngspice
echo "run.sh: building build/logic/neeradix_cosim.vvp"
iverilog -g2012 -o build/logic/neeradix_cosim.vvp -s neeradix_cosim bench/cosim/neeradix_cosim.sv rtl/*.sv
echo "run.sh: running the d_cosim smoke deck"
if ! ngspice -b tests/logic/cosim_smoke.cir > build/logic/cosim_smoke.log 2>&1; then
    echo "run.sh: ngspice exited with an error"
    status=1
fi
grep "^cosim smoke" build/logic/cosim_smoke.log || true
if ! grep -qx "cosim smoke: PASS" build/logic/cosim_smoke.log; then
    echo "run.sh: d_cosim smoke run did not pass"
    status=1
fi

if [ "$status" -eq 0 ]; then
    echo "run.sh: PASS"
else
    echo "run.sh: FAIL"
fi
exit "$status"
