#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# design_check.sh    cases of the design mapping with functions left out
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
kit=sg13g2_stdcell
script=$root/synth/leakdemo.tcl

for tool in yosys awk grep; do
  if ! command -v "$tool" > /dev/null; then
    echo "design_check: $tool not found" >&2
    exit 1
  fi
done

corner=$(head -n 1 "$root/build/lib/$kit/written.txt" 2> /dev/null)
if [ -z "$corner" ]; then
  echo "design_check: $kit writes no library (build/lib/$kit/written.txt), so no case can run" >&2
  exit 1
fi
lib=$root/build/lib/$kit/foldleak_${kit}__$corner.lib
if [ ! -f "$lib" ]; then
  echo "design_check: $lib is missing" >&2
  exit 1
fi

work=$(mktemp -d /tmp/design_check.XXXXXX)
trap 'rm -rf "$work"' EXIT

source "$(dirname "$0")/record.sh"
record_logs=$work

# ---- helpers -----------------------------------------------------------------

# copy of the library without the named cells
without() {
  local out=$1
  shift
  awk -v names="$*" '
    BEGIN { split(names, list, " "); for (i in list) drop["cell (sg13g2_" list[i] ")"] = 1 }
    !skipping {
      for (name in drop) {
        if (index($0, name)) { skipping = 1; depth = 0; found++ }
      }
    }
    skipping {
      depth += gsub(/\{/, "{") - gsub(/\}/, "}")
      if (depth == 0 && index($0, "}")) skipping = 0
      next
    }
    { print }
    END { if (found != split(names, list, " ")) exit 1 }
  ' "$lib" > "$out"
}

# one run of leakdemo.tcl, exit status in $status
map() {
  local name=$1 library=$2 defines=$3
  env LIB="$library" DESIGN="$root/designs/leakdemo.v" MAP="$root/kits/$kit/leakdemo_map.v" \
    TOP=leakdemo DEFINES="$defines" DONT_USE="" OUT="$work/$name.v" REPORT="$work/$name.stat" \
    yosys -q -l "$work/$name.log" -c "$script" < /dev/null > "$work/$name.out" 2>&1
  status=$?
}

# ---- cases -------------------------------------------------------------------

# every function compiled in maps onto the written library
map full "$lib" "LEAK_BUF LEAK_LATCH LEAK_TRIBUF"
if [ "$status" -ne 0 ]; then
  record full bad "exit status $status, expected 0"
elif [ "$(grep -c 'sg13g2_ebufn_2 ' "$work/full.v")" -ne 2 ] || ! grep -q 'sg13g2_dlhq_1 ' "$work/full.v"; then
  record full bad "mapped netlist lacks two ebufn_2 or the dlhq_1"
else
  record full ok ""
fi

# a library without the latch and the three-state buffer maps with both left out
if ! without "$work/lean.lib" dlhq_1 ebufn_2; then
  record left_out bad "dlhq_1 or ebufn_2 not found in $lib"
else
  map left_out "$work/lean.lib" ""
  if [ "$status" -ne 0 ]; then
    record left_out bad "exit status $status, expected 0"
  elif grep -qE 'sg13g2_(dlhq_1|ebufn_2) ' "$work/left_out.v"; then
    record left_out bad "mapped netlist still holds dlhq_1 or ebufn_2"
  else
    record left_out ok ""
  fi

  # the same library with the three-state bus compiled in cannot map
  map unbound "$work/lean.lib" "LEAK_TRIBUF"
  if [ "$status" -eq 0 ]; then
    record unbound bad "exit status 0, expected a failure on sg13g2_ebufn_2"
  elif ! grep -q "sg13g2_ebufn_2" "$work/unbound.out"; then
    record unbound bad "exit status $status without naming sg13g2_ebufn_2"
  else
    record unbound ok ""
  fi
fi

map garbled_define "$lib" "LEAK_LATCH latch"
if [ "$status" -ne 0 ] && grep -qF "define latch is not LEAK_ and capitals" "$work/garbled_define.out"; then
  record garbled_define ok ""
else
  record garbled_define bad "exit status $status without 'define latch is not LEAK_ and capitals'"
fi

# inv_1 written 1.5 times too high at typ_1p20V_125C is 2.4 to 4.5 % of the sum, inside
# 5 % of the op, but half the inverter's own state, so the second bound must fail it
hot=typ_1p20V_125C
hot_lib=$root/build/lib/$kit/foldleak_${kit}__$hot.lib
if ! grep -qx "$hot" "$root/build/lib/$kit/written.txt" || [ ! -f "$hot_lib" ]; then
  record inv_scaled bad "$kit does not write $hot, so the scaled case cannot run"
else
  awk '
    /^  cell \(/ { inside = index($0, "cell (sg13g2_inv_1)") > 0 }
    inside && /^ *(value|cell_leakage_power) : / {
      split($0, parts, " : "); sub(/;$/, "", parts[2])
      printf "%s : %.6e;\n", parts[1], parts[2] * 1.5; scaled++; next
    }
    { print }
    END { if (scaled != 3) exit 1 }
  ' "$hot_lib" > "$work/inv_scaled.lib"
  scaled=$?
  (cd "$root" && target/release/foldleak design --kit "$kit" --corner "$hot" --lib "$work/inv_scaled.lib") \
    > "$work/inv_scaled.out" 2>&1
  status=$?
  (cd "$root" && target/release/foldleak design --kit "$kit" --corner "$hot" --lib "$hot_lib") \
    > "$work/inv_written.out" 2>&1
  written=$?
  if [ "$scaled" -ne 0 ]; then
    record inv_scaled bad "inv_1 has not three values to scale in $hot_lib"
  elif [ "$status" -eq 0 ] || ! grep -q "FAIL" "$work/inv_scaled.out"; then
    record inv_scaled bad "the library with inv_1 scaled by 1.5 passed (exit status $status)"
  elif [ "$written" -ne 0 ]; then
    record inv_scaled bad "the written library failed the same run (exit status $written)"
  else
    record inv_scaled ok ""
  fi
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
