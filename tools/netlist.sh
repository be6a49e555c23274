#!/bin/sh
# Netlist one xschem cell of the project in batch.
# usage: tools/netlist.sh CELL OUTDIR      -> OUTDIR/CELL.spice
# Runs xschem with the IHP SG13G2 kit's xschemrc and the project's xschem/ folder on the symbol path.
# A leaf netlisted as top level comes out as a '**.subckt CELL ports' comment line; xschem does not
# print subcircuit parameters there, so the parameters of the cell's symbol template (if any) are
# appended to that line, in the same form xschem uses for a subcircuit netlisted below a parent.
# Exit status: non-zero when xschem fails or writes no '**.subckt' line.
set -u
if [ $# -ne 2 ]; then
  echo "usage: $0 CELL OUTDIR" >&2
  exit 2
fi
cell=$1
outdir=$2
here=$(cd "$(dirname "$0")/.." && pwd)
schdir=$here/xschem
sch=$schdir/$cell.sch
sym=$schdir/$cell.sym
: "${PDK_ROOT:=/opt/pdk}"
PDK=ihp-sg13g2   # the project is on IHP SG13G2 only (a PDK set in the shell is overridden)
export PDK_ROOT PDK
rc=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$sch" ] || { echo "netlist.sh: no schematic $sch" >&2; exit 1; }
[ -f "$rc" ] || { echo "netlist.sh: no xschemrc $rc" >&2; exit 1; }
mkdir -p "$outdir" || exit 1
outdir=$(cd "$outdir" && pwd)
# xschem needs a user configuration folder (CI runs with an empty HOME)
mkdir -p "${HOME:-/tmp}/.xschem" || exit 1
out=$outdir/$cell.spice
rm -f "$out"
log=$outdir/$cell.xschem.log
# the project's symbols are found through XSCHEM_USER_LIBRARY_PATH (read by the kit's xschemrc)
XSCHEM_USER_LIBRARY_PATH=$schdir${XSCHEM_USER_LIBRARY_PATH:+:$XSCHEM_USER_LIBRARY_PATH} \
  xschem -n -s -q -x --rcfile "$rc" --tcl 'set undo_type memory' -o "$outdir" "$sch" >"$log" 2>&1
st=$?
if [ $st -ne 0 ]; then
  echo "netlist.sh: xschem exited with status $st for $cell (log: $log)" >&2
  cat "$log" >&2
  exit 1
fi
if [ ! -s "$out" ] || ! grep -q "^\*\*\.subckt $cell\b" "$out"; then
  echo "netlist.sh: no '**.subckt $cell' line in $out (log: $log)" >&2
  cat "$log" >&2
  exit 1
fi
# append the symbol's template parameters (all but name) to the '**.subckt' line
if [ -f "$sym" ]; then
  params=$(awk '
    /template="/ { t = 1; sub(/.*template="/, "") }
    t { line = line " " $0; if ($0 ~ /"/) { sub(/".*/, "", line); print line; exit } }
  ' "$sym" | tr -s ' \t' '\n' | grep '=' | grep -v '^name=' | tr '\n' ' ' | sed 's/ *$//')
  if [ -n "$params" ]; then
    sed -i "s|^\(\*\*\.subckt $cell .*\)\$|\1 $params|" "$out" || exit 1
  fi
fi
echo "netlist.sh: wrote $out"
exit 0
