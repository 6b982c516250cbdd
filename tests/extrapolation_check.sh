#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# extrapolation_check.sh    extrapolation mark on every sg13g2 output
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
kit=sg13g2_stdcell
phrase="extrapolation of the models"
begin=$(date +%s.%N)

for tool in grep sed awk; do
  if ! command -v "$tool" > /dev/null; then
    echo "extrapolation_check: $tool not found" >&2
    exit 1
  fi
done

cells=$(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s --no-print-directory -C "$root" cells KIT="$kit" 2> /dev/null)
if [ -z "$cells" ]; then
  echo "extrapolation_check: no cells of $kit from make cells" >&2
  exit 1
fi

source "$(dirname "$0")/record.sh"

# ---- helpers -----------------------------------------------------------------


# file that must exist and carry the phrase (marked=yes) or not (marked=no)
expect_phrase() {
  local name=$1 path=$2 marked=$3
  if [ ! -f "$path" ]; then
    record "$name" bad "${path#"$root/"} is missing"
  elif grep -qF "$phrase" "$path"; then
    if [ "$marked" = yes ]; then
      record "$name" ok ""
    else
      record "$name" bad "${path#"$root/"} says '$phrase'"
    fi
  elif [ "$marked" = yes ]; then
    record "$name" bad "${path#"$root/"} does not say '$phrase'"
  else
    record "$name" ok ""
  fi
}

# results.json of every cell, with exactly one "extrapolated" of the given value
expect_results() {
  local name=$1 corner=$2 value=$3
  local dir=$root/build/run/$kit/$corner cell path found
  local bad=""
  for cell in $cells; do
    path=$dir/$cell/results.json
    if [ ! -f "$path" ]; then
      bad+=" $cell (missing)"
      continue
    fi
    found=$(grep -cE "\"extrapolated\": *$value,?$" "$path")
    if [ "$found" -ne 1 ] || [ "$(grep -c '"extrapolated"' "$path")" -ne 1 ]; then
      bad+=" $cell"
    fi
  done
  local folders
  folders=$(find "$dir" -mindepth 2 -maxdepth 2 -name results.json 2> /dev/null | wc -l)
  if [ "$folders" -ne "$(echo "$cells" | wc -w)" ]; then
    bad+=" ($folders results.json files for $(echo "$cells" | wc -w) cells)"
  fi
  if [ -z "$bad" ]; then
    record "$name" ok ""
  else
    record "$name" bad "no single \"extrapolated\": $value in:$bad"
  fi
}

# ---- cases -------------------------------------------------------------------

for corner in typ_1p20V_150C typ_1p20V_125C; do
  case $corner in
    typ_1p20V_150C) marked=yes value=true ;;
    *)              marked=no  value=false ;;
  esac
  expect_phrase "${corner}_library" "$root/build/lib/$kit/foldleak_${kit}__$corner.lib" "$marked"
  for cell in $cells; do
    expect_phrase "${corner}_fragment_$cell" "$root/build/lib/$kit/$corner/$cell.lib" "$marked"
  done
  expect_phrase "${corner}_oracle_report" "$root/build/reports/oracle_${kit}_$corner.txt" "$marked"
  expect_phrase "${corner}_mapping_report" "$root/build/reports/mapping_${kit}_$corner.txt" "$marked"
  expect_results "${corner}_results" "$corner" "$value"
done

echo "$passed passed, $failed failed, $(awk -v a="$begin" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }') s"
[ "$failed" -eq 0 ]
