#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# timing_check.sh    written delays against a second ngspice deck
# ------------------------------------------------------------------------------
#
# Expected figures, worked out before the run:
#
#   sg13g2_nand4_1 A rising to Y falling with B, C and D high, at typ_1p20V_25C,
#   at the table entry (2, 3) of cell_fall: a hand-written deck ramps A from rail to
#   rail in the slew index over 0.6 (20 % to 80 %), loads Y with the load index,
#   steps at 1 ps and measures 50 % to 50 %. The written delay must agree within
#   2 % or 1 ps. cell_rise at the same indices must lie outside that bound of the
#   second deck's fall delay, so that a swapped edge cannot pass.

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
kit=sg13g2_stdcell
corner=typ_1p20V_25C
lib=$root/build/lib/$kit/foldleak_${kit}__$corner.lib
foldleak=$root/target/release/foldleak
begin=$(date +%s.%N)

for tool in ngspice awk sed; do
  if ! command -v "$tool" > /dev/null; then
    echo "timing_check: $tool not found" >&2
    exit 1
  fi
done
for file in "$lib" "$foldleak"; do
  if [ ! -f "$file" ]; then
    echo "timing_check: ${file#"$root/"} is missing; run make first" >&2
    exit 1
  fi
done

source "$(dirname "$0")/record.sh"

# ---- written entries ---------------------------------------------------------

lookup() {
  "$foldleak" lookup --lib "$lib" --cell sg13g2_nand4_1 --pin Y --related A --table "$1" --row 2 --column 3
}
if ! fall=$(lookup cell_fall) || ! rise=$(lookup cell_rise); then
  echo "timing_check: no timing of sg13g2_nand4_1 at $corner in ${lib#"$root/"}" >&2
  exit 1
fi
read -r slew_ns load_pf fall_ns <<< "$fall"
read -r rise_slew_ns rise_load_pf rise_ns <<< "$rise"

# ---- second deck ---------------------------------------------------------------

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$scratch/.spiceinit"
awk -v root="$PDK_ROOT" -v slew="$slew_ns" -v load="$load_pf" '
  BEGIN { ramp = slew / 0.6; end = 0.1 + ramp; stop = end + 20 }
  {
    gsub(/\{PDK_ROOT\}/, root)
    gsub(/\{RAMP\}/, ramp "n")
    gsub(/\{END\}/, end "n")
    gsub(/\{LOAD\}/, load "p")
    gsub(/\{STOP\}/, stop "n")
    print
  }' "$root/tests/cases/second/${kit}_nand4_1_timing.sp" > "$scratch/deck.sp"
( cd "$scratch" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > deck.log 2>&1 )
second_s=$(awk '$1 == "delay" && $2 == "=" { print $3 }' "$scratch/deck.log")
if [ -z "$second_s" ]; then
  echo "timing_check: the second deck printed no delay" >&2
  tail -5 "$scratch/deck.log" >&2
  exit 1
fi

# ---- comparison ----------------------------------------------------------------

verdict=$(awk -v written="$fall_ns" -v second="$second_s" -v rise="$rise_ns" '
  BEGIN {
    second_ns = second * 1e9
    bound = 0.02 * second_ns; if (bound < 0.001) bound = 0.001
    miss = written - second_ns; if (miss < 0) miss = -miss
    swapped = rise - second_ns; if (swapped < 0) swapped = -swapped
    printf "%s %.5f %.5f %.5f %.5f\n", (miss <= bound ? "ok" : "bad"), second_ns, miss, bound, swapped
  }')
read -r state second_ns miss_ns bound_ns swapped_ns <<< "$verdict"
detail="written cell_fall $fall_ns ns at $slew_ns ns and $load_pf pF, second deck $second_ns ns, off by $miss_ns ns against $bound_ns ns"
record second_simulation_nand4_1 "$state" "$detail"
echo "      $detail"

# the same bound must reject the other edge's entry
if awk -v a="$swapped_ns" -v b="$bound_ns" 'BEGIN { exit !(a > b) }'; then
  record swapped_edge_rejected ok ""
else
  record swapped_edge_rejected bad "cell_rise $rise_ns ns at $rise_slew_ns ns and $rise_load_pf pF lies within $bound_ns ns of the fall delay"
fi

echo "timing_check: $passed passed, $failed failed, $missed listed misses ($(awk -v b="$begin" -v e="$(date +%s.%N)" 'BEGIN { printf "%.1f", e - b }') s)"
[ "$failed" -eq 0 ]
