#!/bin/sh
# LEF view of a drawn cell, written by Magic from its GDS
set -eu
cell=$1
gds=build/layout/$cell.gds
lef=build/layout/$cell.lef
test -f "$gds" || { echo "error: $gds is missing" >&2; exit 1; }
echo "writing $lef from $gds"
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
cat > "$folder/lef.tcl" <<TCL
gds read [file normalize $gds]
load $cell
select top cell
port makeall
lef write [file normalize $lef]
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$folder/lef.tcl" > "$folder/magic.log" 2>&1 ||
    { cat "$folder/magic.log" >&2; echo "error: Magic failed on $cell" >&2; exit 1; }
test -s "$lef" || { cat "$folder/magic.log" >&2; echo "error: Magic wrote no $lef" >&2; exit 1; }
grep -q "^ *PIN " "$lef" || { echo "error: $lef has no PIN" >&2; exit 1; }
