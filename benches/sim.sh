#!/bin/sh
# Run one bench deck at one corner: one ngspice process, one thread, in its own folder
# build/sim/RUN/ (nothing under benches/ or cells/ is written).
#
# usage, from the project root:
#   sh benches/sim.sh [--extracted] DECK CORNER [DEVICE=W_UM ...]
#     --extracted  simulate build/extracted/dimpl_latdice_1.spice (signoff extract: layout
#                  devices and wiring capacitance) instead of the CDL; RUN ends in _ext;
#                  no width overrides (its devices are X0, X1, ...)
#     DECK         a deck in benches/, without .sp: latdice_write, latdice_wmargin
#     CORNER       typ  mos_tt 1.20 V  25 C   (Liberty corner)
#                  slow mos_ss 1.08 V 125 C   (Liberty corner)
#                  sf   mos_sf 1.08 V 125 C   (write-ratio check: slow NMOS, fast PMOS)
#                  sfc  mos_sf 1.08 V -40 C   (the same, cold)
#     DEVICE=W_UM[:NG]  total width (and optionally finger count) of one device of the CDL,
#                  by its name there (MTN1=0.30, MNI0=0.50, MNI0=1.00:2), in the run's copy
#                  of the cell; the CDL itself is never changed
#   RUN = DECK_CORNER, then _device_wW[_ngN] for each override
#   (e.g. latdice_wmargin_slow_mtn1_w0p30, latdice_wmargin_sfc_mni0_w0p50_mni1_w0p50)
#
# The folder gets: the kit's .spiceinit (it loads the PSP OSDI models; it needs PDK_ROOT and
# PDK), run.inc (corner library, vdd, temperature), a copy of the deck, and the cell's CDL
# with every device called as a subcircuit (X): the kit defines sg13_lv_nmos and
# sg13_lv_pmos as subcircuits, which ngspice reaches only through X (the kit's own stdcell
# SPICE does the same; its CDL keeps M for LVS). The extracted netlist already calls X.
set -eu

netlist=
suffix=
if [ "${1:-}" = --extracted ]; then
  netlist=build/extracted/dimpl_latdice_1.spice
  suffix=_ext
  shift
fi
deck=$1
corner=$2
shift 2

: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
PDK=ihp-sg13g2
export PDK_ROOT PDK
ngspice_dir=$PDK_ROOT/$PDK/libs.tech/ngspice

case $corner in
  typ)  lib=mos_tt; vdd=1.20; temp_c=25 ;;
  slow) lib=mos_ss; vdd=1.08; temp_c=125 ;;
  sf)   lib=mos_sf; vdd=1.08; temp_c=125 ;;
  sfc)  lib=mos_sf; vdd=1.08; temp_c=-40 ;;
  *) echo "corner must be typ, slow, sf or sfc, not '$corner'" >&2; exit 2 ;;
esac

cell=dimpl_latdice_1
cdl=cells/$cell/$cell.cdl
[ -f "benches/$deck.sp" ] || { echo "no deck benches/$deck.sp" >&2; exit 2; }
[ -f "$cdl" ] || { echo "no schematic $cdl (run from the project root)" >&2; exit 2; }
if [ -n "$netlist" ]; then
  [ -f "$netlist" ] || { echo "no $netlist: run signoff extract signoff/dimpl.toml $cell" >&2; exit 2; }
  [ $# = 0 ] || { echo "no width overrides with --extracted" >&2; exit 2; }
fi

run=${deck}_${corner}${suffix}
for o in "$@"; do
  run=${run}_$(echo "${o%%=*}" | tr 'A-Z' 'a-z')_w$(echo "${o#*=}" | sed -e 's/:/_ng/' | tr . p)
done
dir=build/sim/$run
rm -rf "$dir"
mkdir -p "$dir"

cp "$ngspice_dir/.spiceinit" "$dir/.spiceinit"
cp "benches/$deck.sp" "$dir/$deck.sp"
if [ -n "$netlist" ]; then
  cp "$netlist" "$dir/$cell.sp"
else
  # every device line (M..., model sg13_lv_*) becomes an X call; its name keeps its M
  sed -E 's/^(M[^ ]* .* sg13_lv_[np]mos )/X\1/' "$cdl" > "$dir/$cell.sp"
fi
for o in "$@"; do
  dev=${o%%=*}
  val=${o#*=}
  w_um=${val%%:*}
  # stop unless exactly one device line has that name
  [ "$(grep -c -i "^X$dev " "$dir/$cell.sp" || true)" = 1 ] || { echo "no single device $dev in $cdl" >&2; exit 2; }
  sed -i -E "/^X$dev /I s/ w=[0-9.]+u / w=${w_um}u /" "$dir/$cell.sp"
  case $val in *:*) sed -i -E "/^X$dev /I s/ ng=[0-9]+/ ng=${val#*:}/" "$dir/$cell.sp" ;; esac
done

{
  echo "* $run: written by benches/sim.sh"
  echo ".lib $ngspice_dir/models/cornerMOSlv.lib $lib"
  echo ".param vdd=$vdd"
  echo ".temp $temp_c"
} > "$dir/run.inc"

cd "$dir"
echo "run = $run  corner = $corner ($lib, $vdd V, $temp_c C)${1:+  widths: $*}"
ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { tail -20 "$deck.log"; exit 1; }
grep -E '^[a-z0-9_]+ = ' "$deck.log"
