#!/bin/sh
# reset test of the synthesized controller on the kit's functional cell models
set -eu

netlist=${CTRL_NETLIST:-build/ctrl/bacsen_ctrl.v}
models=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-build/ctrl/reset}

for file in "$netlist" benches/ctrl_reset.sv "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
    if [ ! -r "$file" ]; then
        echo "ctrl_reset: cannot read $file" >&2
        exit 1
    fi
done
mkdir -p "$work"

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/ctrl_reset.vvp" \
    benches/ctrl_reset.sv "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"
vvp -N "$work/ctrl_reset.vvp" > "$work/ctrl_reset.log"
cat "$work/ctrl_reset.log"

# a run that ends without its figure has not run
grep -Eq '^unknown_outputs = [0-9]+$' "$work/ctrl_reset.log" || {
    echo "ctrl_reset: no unknown_outputs figure in the simulation log" >&2
    exit 1
}
