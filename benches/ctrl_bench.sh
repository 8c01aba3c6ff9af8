#!/bin/sh
# controller inside the macro model, self-checking, on the kit's functional cell models
set -eu

models=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-build/ctrl/bench}

for file in benches/ctrl_bench.sv rtl/bacsen_model.sv rtl/bacsen_timing.svh rtl/bacsen_ctrl.sv \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
    if [ ! -r "$file" ]; then
        echo "ctrl_bench: cannot read $file" >&2
        exit 1
    fi
done
mkdir -p "$work"

# UNIT_DELAY stays empty: the model times every access from the clock edge, and the
# bench samples the controller at that edge
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I rtl -o "$work/ctrl_bench.vvp" \
    benches/ctrl_bench.sv rtl/bacsen_model.sv rtl/bacsen_ctrl.sv "$models/primitives.v" "$models/sky130_fd_sc_hd.v"

# extra arguments go to the simulation as plusargs (+seed=N, +bacsen_timing=FILE)
status=0
vvp -N "$work/ctrl_bench.vvp" "$@" > "$work/ctrl_bench.log" 2>&1 || status=$?

# a run that stops early or ends without its figure has not run, so its log goes to stderr only
if [ "$status" -ne 0 ] || ! grep -Eq '^failures = [0-9]+$' "$work/ctrl_bench.log"; then
    cat "$work/ctrl_bench.log" >&2
    echo "ctrl_bench: the simulation exited with status $status or printed no failures figure" >&2
    exit 1
fi
cat "$work/ctrl_bench.log"
