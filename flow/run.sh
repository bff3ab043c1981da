#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)

# each design has a work folder of its own, so that both can run at once
export LAZOSC_DESIGN="${LAZOSC_DESIGN:-lazosc_counter}"
case "$LAZOSC_DESIGN" in
    lazosc_counter) work=$root/build/flow ;;
    lazosc_pair_counter) work=$root/build/flow_pair ;;
    *)
        echo "flow: unknown design $LAZOSC_DESIGN" >&2
        exit 1
        ;;
esac

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit root}"
export TMPDIR=/tmp

if [ "$#" -eq 0 ]; then
    set -- finish
fi

# make runs from the build folder, since some steps drop files in their
# working directory. The flow runs its steps in order: a -j or -k from a calling
# make reaches it through MAKEFLAGS and loses the side outputs of a step, such
# as 2_1_floorplan.sdc, so those flags are dropped.
mkdir -p "$work"
cd "$work"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
