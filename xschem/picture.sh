#!/bin/bash
# Export one xschem schematic as an SVG picture without a display.
#
#   xschem/picture.sh SCHEMATIC OUTPUT.svg
#
# xschem exits 0 even where it writes nothing, so the picture is checked for
# its root element and for the schematic's own text.
set -u
sch=$1 out=$2
name=$(basename "$sch" .sch)
work=build/xschem/picture_$name
mkdir -p "$work" "$(dirname "$out")" "${HOME:?HOME is not set}/.xschem"
case $out in /*) target=$out ;; *) target=$PWD/$out ;; esac
rm -f "$out"
status=0
timeout 120 "${XSCHEM:-xschem}" -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
    --svg --plotfile "$target" "$sch" </dev/null >"$work/xschem.log" 2>&1 || status=$?
if [ $status -ne 0 ] || [ ! -s "$out" ] || ! grep -q '^<svg ' "$out" || [ "$(grep -c '<text' "$out")" -lt 10 ]; then
    echo "picture: xschem wrote no picture of $sch (status $status), see $work/xschem.log"
    rm -f "$out"
    exit 1
fi
echo "picture: $out"
