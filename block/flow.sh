#!/usr/bin/env bash
# Runs the block through OpenROAD-flow-scripts in each variant given (insh, copy), side by side, each in
# build/block/VARIANT. Synthesis comes first, and the flow stops there when the netlist lacks a row cell
# of the library or holds a register of another kind.
set -uo pipefail
cd "$(dirname "$0")/.."

python=${PYTHON:-build/venv/bin/python}
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
cells=$(for layout in cells/*/layout.py; do basename "$(dirname "$layout")"; done)
cores=$(nproc)
share=$(( cores / $# > 0 ? cores / $# : 1 ))

run() {
    local variant=$1
    local work=$PWD/build/block/$variant
    local flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/block/config.mk" FLOW_VARIANT="$variant"
                WORK_HOME="$work" NUM_CORES="$share")
    local netlist=$work/results/sky130hd/mac/$variant/1_2_yosys.v
    local registers
    if [ "$variant" = insh ]; then
        registers=($cells)
    else
        registers=(sky130_fd_sc_hd__dfxtp_1)
    fi

    rm -rf "$work"
    mkdir -p "$work"
    env -u MAKEFLAGS -u MAKELEVEL "${flow[@]}" synth > "$work/flow.log" 2>&1 || return 1
    "$python" scripts/block_cells.py "$netlist" --lib "$kit_lib" lib/insh__tt_025C_1v80.lib \
        --require "${registers[@]}" --registers "${registers[@]}" >> "$work/flow.log" 2>&1 || return 1
    env -u MAKEFLAGS -u MAKELEVEL "${flow[@]}" >> "$work/flow.log" 2>&1 || return 1
    ACCESS_ODB=$work/results/sky130hd/mac/$variant/5_2_route.odb ACCESS_OUT=$work/access.txt \
        openroad -exit -no_init block/access.tcl >> "$work/flow.log" 2>&1 || return 1
}

pids=()
for variant in "$@"; do
    run "$variant" &
    pids+=($!)
done
status=0
for index in "${!pids[@]}"; do
    variant=${@:index+1:1}
    if wait "${pids[$index]}"; then
        echo "block: $variant finished in build/block/$variant"
    else
        echo "block: $variant failed; the end of build/block/$variant/flow.log:" >&2
        tail -n 20 "build/block/$variant/flow.log" >&2
        status=1
    fi
done
exit $status
