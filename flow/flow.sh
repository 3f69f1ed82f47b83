#!/usr/bin/env bash
# kbq_tune through the stock OpenROAD flow (sky130hd) in place, into build/flow, then the
# routed database read back at the slow and at the fast corner alone with a 5 % derate.
# Usage: flow/flow.sh [WORK]   (WORK defaults to build/flow under the project's root)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?the stock flow is not set up}" "${PDK_ROOT:?the kit is not set up}"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
results="$work/results/sky130hd/kbq_tune/base"
reports="$work/reports/sky130hd/kbq_tune/base"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  KBQ_CORNER=$name KBQ_LIB="$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib" \
    KBQ_ODB="$results/6_final.odb" KBQ_SPEF="$results/6_final.spef" \
    KBQ_SDC_FILE="$root/flow/constraint.sdc" KBQ_REPORT="$reports/corner_$name.rpt" \
    openroad -exit -no_init -threads 2 "$root/flow/corners.tcl" > "$reports/corner_$name.log" 2>&1 \
    || { echo "corner $name failed; see $reports/corner_$name.log" >&2; exit 1; }
done
