#!/bin/sh
# One bench deck at one corner, one ngspice process with one thread, in its own folder
# build/sim/RUN/. Nothing under benches/ or cells/ is written.
#
# The kit defines sg13_lv_nmos and sg13_lv_pmos as subcircuits, which ngspice reaches only
# through X, so the run's copy of the CDL calls every device as X (the kit's own stdcell
# SPICE does the same, its CDL keeps M for LVS). The extracted netlist already calls X.
# The kit's .spiceinit loads the PSP OSDI models and needs PDK_ROOT and PDK.
set -eu

usage() {
  cat >&2 <<'END'
usage, from the project root:
  sh benches/sim.sh [--cell NAME] [--schematic FILE] [--extracted] [--out DIR]
                    [--param NAME=VALUE ...] DECK CORNER [DEVICE=W_UM[:NG] ...]
    --cell NAME       simulate cells/NAME/NAME.cdl (default dimpl_latdice_1); the deck must
                      include NAME.sp
    --schematic FILE  simulate FILE, a CDL that defines NAME (the study variants in
                      cells/NAME/study/); RUN gets FILE's name without .cdl
    --extracted       simulate build/extracted/NAME.spice, from signoff extract; RUN ends in
                      _ext; no width overrides
    --out DIR         make the run folder in DIR instead of build/sim
    --param NAME=VALUE
                      set the deck's parameter NAME to VALUE, a number with an optional SPICE
                      scale letter (0.5n); the deck sets its own NAME before .include run.inc,
                      and run.inc sets the run's value after it
    DECK              a deck in benches/, without .sp
    CORNER            typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C),
                      sf (mos_sf, 1.08 V, 125 C) or sfc (mos_sf, 1.08 V, -40 C)
    DEVICE=W_UM[:NG]  total width, and optionally fingers, of one CDL device in the run's copy
  RUN is DECK_CORNER, then _ext or the schematic's name, then _name_VALUE per parameter
  (a point in VALUE becomes p), then _device_wW[_ngN] per override.
  Every deck prints a line fails = N, and a run whose log has none exits 1.
END
  exit 2
}

cell=dimpl_latdice_1
schematic=
extracted=
out=build/sim
params=
while :; do
  case ${1:-} in
    --cell|--schematic|--out|--param)
      [ $# -ge 2 ] || { echo "$1 needs a value" >&2; exit 2; }
      case $1 in
        --cell) cell=$2 ;;
        --schematic) schematic=$2 ;;
        --out) out=$2 ;;
        --param) params="$params $2" ;;
      esac
      shift 2 ;;
    --extracted) extracted=1; shift ;;
    --*) echo "unknown option $1" >&2; exit 2 ;;
    *) break ;;
  esac
done
[ $# -ge 2 ] || usage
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

echo "$cell" | grep -Eq '^[a-z][a-z0-9_]*$' || { echo "cell name '$cell' is not a cell name" >&2; exit 2; }
cdl=${schematic:-cells/$cell/$cell.cdl}
[ -f "benches/$deck.sp" ] || { echo "no deck benches/$deck.sp" >&2; exit 2; }
[ -f "$cdl" ] || { echo "no schematic $cdl (run from the project root)" >&2; exit 2; }
grep -Eiq "^\.subckt $cell( |\$)" "$cdl" || { echo "$cdl does not define $cell" >&2; exit 2; }
grep -Eq "^\.include $cell\.sp *\$" "benches/$deck.sp" ||
  { echo "deck benches/$deck.sp does not simulate $cell (it has no .include $cell.sp)" >&2; exit 2; }
netlist=
suffix=
if [ -n "$extracted" ]; then
  [ -z "$schematic" ] || { echo "--extracted and --schematic exclude each other" >&2; exit 2; }
  netlist=build/extracted/$cell.spice
  suffix=_ext
  [ -f "$netlist" ] || { echo "no $netlist: run signoff extract signoff/dimpl.toml $cell" >&2; exit 2; }
  [ $# = 0 ] || { echo "no width overrides with --extracted" >&2; exit 2; }
fi
if [ -n "$schematic" ]; then
  suffix=_$(basename "$schematic" .cdl)
fi

for o in "$@"; do
  echo "$o" | grep -Eq '^[A-Za-z][A-Za-z0-9]*=[0-9.]+(:[0-9]+)?$' || { echo "width override '$o' is not DEVICE=W_UM[:NG]" >&2; exit 2; }
done

# ngspice keeps the last .param of a name, so a deck's .param after its .include run.inc
# would silently override the run's value.
seen=
for p in $params; do
  echo "$p" | grep -Eq '^[a-z][a-z0-9_]*=[0-9]+(\.[0-9]+)?[munpf]?$' || { echo "parameter '$p' is not NAME=VALUE" >&2; exit 2; }
  name=${p%%=*}
  case " $seen " in *" $name "*) echo "parameter $name is given twice" >&2; exit 2 ;; esac
  seen="$seen $name"
  awk -v name="$name" '
    /^\.include run\.inc *$/ { included = 1 }
    $0 ~ "^\\.param " name "=" { if (included) late = 1; else early = 1 }
    END { exit !(early && !late) }' "benches/$deck.sp" ||
    { echo "deck benches/$deck.sp does not set .param $name before its .include run.inc" >&2; exit 2; }
done

run=${deck}_${corner}${suffix}
for p in $params; do
  run=${run}_${p%%=*}_$(echo "${p#*=}" | tr . p)
done
for o in "$@"; do
  run=${run}_$(echo "${o%%=*}" | tr 'A-Z' 'a-z')_w$(echo "${o#*=}" | sed -e 's/:/_ng/' | tr . p)
done
dir=$out/$run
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
  for p in $params; do
    echo ".param $p"
  done
} > "$dir/run.inc"

cd "$dir"
echo "run = $run  corner = $corner ($lib, $vdd V, $temp_c C)${params:+  parameters:$params}${1:+  widths: $*}"
ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { tail -20 "$deck.log"; exit 1; }
grep -E '^[a-z0-9_]+ = ' "$deck.log"
grep -Eq '^fails = [0-9]+$' "$deck.log" || { echo "no fails line in $dir/$deck.log: the deck did not finish" >&2; exit 1; }
