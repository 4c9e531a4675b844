#!/usr/bin/env bash
# rtl/ctrl_cells.sp on the routed netlist of make flow, run from the project's root
set -euo pipefail

out=${SIGNOFF_DIR:-build/ctrl_cells}
netlist=$PWD/build/flow/ctrl.spice
init=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
for file in "$netlist" "$init"; do
    [ -f "$file" ] || { echo "cells: $file is missing" >&2; exit 1; }
done

mkdir -p "$out"
cp rtl/ctrl_cells.sp "$netlist" "$out"/
{ cat "$init"; echo "set num_threads=1"; } > "$out/.spiceinit"
(cd "$out" && PDK=ihp-sg13g2 ngspice -b ctrl_cells.sp > ctrl_cells.log 2>&1) || true

grep 'FAIL' "$out/ctrl_cells.log" | head -20 >&2 || true
if [ "$(grep -cE '^(checks|failures) = [0-9]+$' "$out/ctrl_cells.log")" != 2 ] \
        || grep -qE '^checks = 0$' "$out/ctrl_cells.log"; then
    echo "cells: ngspice gave no count of checks and failures, see $out/ctrl_cells.log" >&2
    exit 1
fi
grep -E '^(checks|failures) = [0-9]+$' "$out/ctrl_cells.log"
