#!/bin/sh
# Run a bench deck in plain ngspice at a corner that signoff does not hold.
set -eu

if [ $# -ne 4 ] && [ $# -ne 6 ]; then
    echo "usage: tools/crossing.sh DECK PROCESS TEMP VDD [RES CAP]" >&2
    exit 2
fi
deck=$1
process=$2
temp=$3
vdd=$4

# passives follow the process unless given
case $process in
    ss) passive=wcs ;;
    ff) passive=bcs ;;
    tt|sf|fs) passive=typ ;;
    *) echo "crossing: process is one of tt ss ff sf fs" >&2; exit 2 ;;
esac
res=${5:-$passive}
cap=${6:-$passive}
case $process in
    ss|ff) diode=$process ;;
    *) diode=tt ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"
kit=$PDK_ROOT/ihp-sg13g2
models=$kit/libs.tech/ngspice/models
[ -f "$deck" ] || { echo "crossing: no deck $deck" >&2; exit 2; }

# fresh run folder
corner=${process}_$(echo "$temp" | sed 's/^-/m/')C_$(echo "$vdd" | sed 's/\./v/')_${res}_${cap}
folder=$root/build/crossings/$(basename "$deck" .sp)_$corner
rm -rf "$folder"
mkdir -p "$folder"

{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    echo "set numdgt=10"
    for library in "$kit"/libs.tech/ngspice/osdi/*.osdi; do
        echo "osdi $library"
    done
    echo "setcs sourcepath = ( \$sourcepath '$root' '$models' '$kit/libs.ref/sg13g2_stdcell/spice' )"
} > "$folder/.spiceinit"

# The deck's own model and cell lines are dropped, as signoff drops them.
{
    echo "* $(basename "$deck" .sp) at $corner"
    echo ".lib $models/cornerMOSlv.lib mos_$process"
    echo ".lib $models/cornerMOShv.lib mos_$process"
    echo ".lib $models/cornerRES.lib res_$res"
    echo ".lib $models/cornerCAP.lib cap_$cap"
    echo ".lib $models/cornerHBT.lib hbt_$res"
    echo ".lib $models/cornerDIO.lib dio_$diode"
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".option seed=1 reltol=1e-4"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".param vddd=$vdd"
    echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for block in "$root"/circuit/*.sp; do
        echo ".include $block"
    done
    sed -e '1d' -e '/^\.end[ \t]*$/d' -e '/^\.lib[ \t]/d' -e '/^\.include.*circuit\//d' "$deck"
    echo ".end"
} > "$folder/deck.sp"

status=0
(cd "$folder" && SPICE_USERINIT_DIR=$folder PDK_ROOT=$PDK_ROOT PDK=ihp-sg13g2 \
    stdbuf -oL ngspice -b deck.sp > run.log 2>&1) || status=$?

# ngspice often exits 0 after an error, so its log is read as well
errors='^[ \t]*([Ee]rror|ERROR|[Ff]atal|FATAL)\b|simulation\(s\) aborted|[Tt]imestep too small|no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit'
if grep -Eq "$errors" "$folder/run.log"; then
    grep -E "$errors" "$folder/run.log" | head -5 >&2
    status=1
fi

figures='^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[ \t]*$'
if ! grep -E "$figures" "$folder/run.log"; then
    echo "crossing: no figure in $folder/run.log" >&2
    status=1
fi

if [ "$status" -ne 0 ]; then
    echo "crossing: ngspice failed, see $folder/run.log" >&2
fi
exit "$status"
