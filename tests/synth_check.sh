#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# synth_check.sh    cases of the Yosys mapping check
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/synth
script=$root/synth/map.tcl
limit_s=10

for tool in yosys timeout; do
  if ! command -v "$tool" > /dev/null; then
    echo "synth_check: $tool not found" >&2
    exit 1
  fi
done

work=$(mktemp -d /tmp/synth_check.XXXXXX)
trap 'rm -rf "$work"' EXIT

source "$(dirname "$0")/record.sh"
record_logs=$work

# ---- helpers -----------------------------------------------------------------

# one run of map.tcl, exit status in $status
mapcheck() {
  local name=$1 lib=$2 design=$3 top=$4
  shift 4
  local settings=(REPORT="$work/$name.rpt" FLOP_DESIGN="$root/designs/mapflop.v" FLOP_TOP=mapflop)
  [ -n "$lib" ]    && settings+=(LIB="$lib")
  [ -n "$design" ] && settings+=(DESIGN="$design")
  [ -n "$top" ]    && settings+=(TOP="$top")
  case "$lib $*" in
    *MAPPING=*) ;;
    *sg13g2*)   settings+=(MAPPING="$cases/mapcheck_sg13g2.mapping") ;;
    *)          settings+=(MAPPING="$cases/mapcheck_sky130.mapping") ;;
  esac
  env -u LIB -u DESIGN -u TOP -u REPORT -u MAPPING "$@" "${settings[@]}" \
    timeout "$limit_s" yosys -q -l "$work/$name.log" -c "$script" \
    < /dev/null > "$work/$name.out" 2>&1
  status=$?
}


# run that must map with a positive area
expect_map() {
  local name=$1 lib=$2 design=$3 top=$4
  shift 4
  mapcheck "$name" "$lib" "$design" "$top" "$@"
  if [ "$status" -ne 0 ]; then
    record "$name" bad "exit status $status, expected 0"
    return
  fi
  local area
  area=$(sed -n "s/^ *Chip area for module '\\\\$top': *//p" "$work/$name.rpt" 2> /dev/null)
  if [ -z "$area" ] || ! awk -v a="$area" 'BEGIN { exit !(a > 0) }'; then
    record "$name" bad "chip area '$area' in the report, expected a positive number"
    return
  fi
  record "$name" ok ""
}

# run that must fail with the given message and leave no report
expect_fail() {
  local name=$1 lib=$2 design=$3 top=$4 message=$5
  shift 5
  mapcheck "$name" "$lib" "$design" "$top" "$@"
  if [ "$status" -eq 0 ]; then
    record "$name" bad "exit status 0, expected a failure with '$message'"
  elif [ "$status" -eq 124 ]; then
    record "$name" bad "timed out after $limit_s s, expected a failure with '$message'"
  elif ! grep -qF -- "$message" "$work/$name.out"; then
    record "$name" bad "exit status $status without '$message'"
  elif [ -e "$work/$name.rpt" ]; then
    record "$name" bad "failed as expected but left a report"
  else
    record "$name" ok ""
  fi
}

# run that must map and head its report with the given note, or with none
expect_note() {
  local name=$1 lib=$2 note=$3
  mapcheck "$name" "$lib" "$root/designs/mapdemo.v" mapdemo
  if [ "$status" -ne 0 ]; then
    record "$name" bad "exit status $status, expected 0"
    return
  fi
  local first
  first=$(head -n 1 "$work/$name.rpt")
  if [ -n "$note" ] && [ "$first" != "Library note: $note" ]; then
    record "$name" bad "first report line '$first', expected 'Library note: $note'"
  elif [ -z "$note" ] && grep -q "extrapolation of the models" "$work/$name.rpt"; then
    record "$name" bad "report carries an extrapolation note, expected none"
  else
    record "$name" ok ""
  fi
}

# ---- cases -------------------------------------------------------------------

# ABC hangs without TERM when the temporary folder path is longer than about
# 32 characters, as this one is.
long_tmp=$work/temporary_folder_with_a_name_longer_than_abc_accepts
mkdir -p "$long_tmp"

expect_map  sky130_maps         "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     mapdemo
expect_map  sg13g2_maps         "$cases/mapcheck_sg13g2.lib" \
            "$root/designs/mapdemo.v"     mapdemo
expect_map  no_term_long_tmpdir "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     mapdemo     -u TERM TMPDIR="$long_tmp"
expect_map  flattened_hierarchy "$cases/mapcheck_sky130.lib" \
            "$cases/hierdemo.v"           hierdemo

expect_fail no_nand2            "$cases/mapcheck_sky130_no_nand2.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "ABC failed with status"
expect_fail flip_flop           "$cases/mapcheck_sky130.lib" \
            "$cases/flopdemo.v"           flopdemo    "cannot be legalized: D flip-flops are not supported"
expect_fail foreign_cell        "$cases/mapcheck_sky130.lib" \
            "$cases/foreigndemo.v"        foreigndemo "selection is not empty: foreigndemo/t:* =A:mapcheck_cell %C %d"
expect_fail no_cells            "$cases/mapcheck_sky130.lib" \
            "$cases/constdemo.v"          constdemo   "selection contains 0 elements, less than the minimum number 1"
expect_fail garbled_library     "$cases/mapcheck_garbled.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "Syntax error in liberty file"
expect_fail missing_library     "$work/absent.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "LIB file $work/absent.lib cannot be read"
expect_fail unset_library       "" \
            "$root/designs/mapdemo.v"     mapdemo     "environment variable LIB is not set"
expect_fail missing_design      "$cases/mapcheck_sky130.lib" \
            "$work/absent.v"              mapdemo     "DESIGN file $work/absent.v cannot be read"
expect_fail wrong_top           "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     nokit_top   "Module \`nokit_top' not found"
expect_fail garbled_top         "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     "map demo"  "TOP map demo is not a plain module name"

# The mapping file names one cell a function and the candidates left unused.
sed 's/^dont_use$/dont_use sky130_fd_sc_hd__nand2_1/' "$cases/mapcheck_sky130.mapping" > "$work/no_gate.mapping"
sed 's/^gate .*/gate       none/' "$cases/mapcheck_sky130.mapping" > "$work/gate_none.mapping"
sed 's/^flip_flop .*/flip_flop  sky130_fd_sc_hd__dfxtp_1/' "$cases/mapcheck_sky130.mapping" > "$work/absent_flop.mapping"
sed 's/^buffer /buffr  /' "$cases/mapcheck_sky130.mapping" > "$work/garbled.mapping"
grep -v '^flip_flop' "$cases/mapcheck_sky130.mapping" > "$work/short.mapping"
expect_fail mapping_missing     "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "MAPPING file $work/absent.mapping cannot be read" \
            MAPPING="$work/absent.mapping"
expect_fail mapping_garbled     "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "unread line 'buffr" MAPPING="$work/garbled.mapping"
expect_fail mapping_short       "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "has no flip_flop line" MAPPING="$work/short.mapping"
expect_fail mapping_gate_none   "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "gate 'none' is not one cell" MAPPING="$work/gate_none.mapping"
expect_fail mapping_dont_use    "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "ABC failed with status" MAPPING="$work/no_gate.mapping"
expect_fail mapping_absent_flop "$cases/mapcheck_sky130.lib" \
            "$root/designs/mapdemo.v"     mapdemo     "cannot be legalized: D flip-flops are not supported" \
            MAPPING="$work/absent_flop.mapping"

# a corner without a flip-flop maps and says that registers cannot be mapped
mapcheck registers_none "$cases/mapcheck_sky130.lib" "$root/designs/mapdemo.v" mapdemo
if [ "$status" -eq 0 ] && grep -qx "Mapping registers  registers cannot be mapped, because the corner writes no flip-flop" "$work/registers_none.rpt"; then
  record registers_none ok ""
else
  record registers_none bad "exit status $status, or no line that registers cannot be mapped"
fi

# The report copies the library comment's sentence that marks an extrapolation.
note="150 C lies outside the models' qualified range of -40 to 125 C, so these values are an extrapolation of the models."
sed "s/^library (mapcheck_sg13g2) {\$/&\n  comment : \"Made-up cells at 1.2 V. $note\";/" \
  "$cases/mapcheck_sg13g2.lib" > "$work/mapcheck_sg13g2_hot.lib"
expect_note extrapolation_note  "$work/mapcheck_sg13g2_hot.lib" "$note"
expect_note no_note             "$cases/mapcheck_sg13g2.lib"    ""

# A failed run must remove the report of an earlier run.
echo stale > "$work/stale_report.rpt"
expect_fail stale_report        "$cases/mapcheck_sky130.lib" \
            "$cases/flopdemo.v"           flopdemo    "cannot be legalized: D flip-flops are not supported"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
