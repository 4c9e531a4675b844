#!/usr/bin/env bash
# ORFS on rtl/ctrl.sv, then timing at each corner and the CDL netlist, all under build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/flow
results=$out/orfs/results/ihp-sg13g2/ctrl/base
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
cores=${NUM_CORES:-4}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# ORFS does not track its configuration, so every run starts afresh
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# Variables given to the project's make must not reach ORFS
unset MAKEFLAGS MAKEOVERRIDES MFLAGS MAKELEVEL

start=$(date +%s)
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" > flow.log 2>&1 \
    || { tail -30 flow.log; exit 1; }
echo "flow: $(( $(date +%s) - start )) s on $cores cores" | tee flow_time.txt

# One corner loaded at a time
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    name=${corner%%_*}
    RESULTS=$results CORNER=$corner LIBERTY=$cells/lib/sg13g2_stdcell_$corner.lib REPORT=timing_$name.rpt \
        openroad -exit -no_init -no_splash "$root/flow/timing.tcl" > "timing_$name.log" 2>&1 \
        || { tail -20 "timing_$name.log"; exit 1; }
done

RESULTS=$results MASTERS=$cells/cdl/sg13g2_stdcell.cdl OUTPUT=ctrl.cdl \
    openroad -exit -no_init -no_splash "$root/flow/cdl.tcl" > cdl.log 2>&1 \
    || { tail -20 cdl.log; exit 1; }
python3 "$root/flow/cdl.py" ctrl.cdl "$cells/cdl/sg13g2_stdcell.cdl" "$cells/spice/sg13g2_stdcell.spice" ctrl.spice
