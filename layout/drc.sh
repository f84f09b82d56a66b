#!/bin/bash
# Magic DRC, drc(full), on a flattened copy of build/gds/CELL.gds. Exits 1 unless the count is 0.
set -u
cell=${1:?usage: layout/drc.sh CELL}
repo=$(cd "$(dirname "$0")/.." && pwd)
gds=$repo/build/gds/$cell.gds
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

if [ ! -f "$gds" ]; then
    echo "drc: no $gds" >&2
    exit 2
fi

work=$(mktemp -d /tmp/drc_${cell}_XXXXXX)
trap '[ -n "${KEEP:-}" ] || rm -rf "$work"' EXIT

# The count on the hierarchical cell misses errors between PCells, so count the flat copy
cat > "$work/drc.tcl" <<TCL
gds readonly true
gds read $gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
puts "DRC_WHY [drc listall why]"
quit -noprompt
TCL

(cd "$work" && magic -dnull -noconsole -rcfile "$rcfile" "$work/drc.tcl") > "$work/magic.log" 2>&1
status=$?

count=$(grep -o 'DRC_COUNT [0-9]*' "$work/magic.log" | tail -1 | awk '{print $2}')
if [ $status -ne 0 ] || [ -z "$count" ]; then
    tail -20 "$work/magic.log" >&2
    echo "drc: $cell: Magic failed or printed no count" >&2
    exit 2
fi

echo "$cell: $count Magic DRC errors"
if [ "$count" != 0 ]; then
    grep "^DRC_WHY" "$work/magic.log" | cut -c1-3000
    exit 1
fi
