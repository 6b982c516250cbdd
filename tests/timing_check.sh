#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# timing_check.sh    written delays against second ngspice decks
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
#
#   sg13g2_ebufn_2 A rising to Z rising with TE_B low, at typ_1p20V_25C, at the
#   table entry (0, 0) of cell_rise. The load index is the net's total capacitance,
#   Z's own included, so the hand-written deck loads Z with the index less Z's
#   written rise_capacitance (5.4993 fF less 4.4 fF, about 1 fF). The written delay
#   must agree within 5 % or 2 ps, the specification's bound on timing models.
#   A table simulated with the whole index as the external load reads about 71 ps
#   there against about 55 ps, 28 % slow.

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

# ---- second decks ----------------------------------------------------------------

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$scratch/.spiceinit"

# second DECK SLEW_NS LOAD_PF: the delay that a deck of tests/cases/second prints, in s
second() {
  local deck=$1 slew=$2 load=$3 delay
  awk -v root="$PDK_ROOT" -v slew="$slew" -v load="$load" '
    BEGIN { ramp = slew / 0.6; end = 0.1 + ramp; stop = end + 20 }
    {
      gsub(/\{PDK_ROOT\}/, root)
      gsub(/\{RAMP\}/, ramp "n")
      gsub(/\{END\}/, end "n")
      gsub(/\{LOAD\}/, load "p")
      gsub(/\{STOP\}/, stop "n")
      print
    }' "$root/tests/cases/second/$deck.sp" > "$scratch/$deck.sp"
  ( cd "$scratch" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "$deck.sp" > "$deck.log" 2>&1 )
  delay=$(awk '$1 == "delay" && $2 == "=" { print $3 }' "$scratch/$deck.log")
  if [ -z "$delay" ]; then
    echo "timing_check: $deck printed no delay" >&2
    tail -5 "$scratch/$deck.log" >&2
    return 1
  fi
  echo "$delay"
}

# judge WRITTEN_NS SECOND_S SHARE FLOOR_NS: "ok|bad second_ns miss_ns bound_ns"
judge() {
  awk -v written="$1" -v second="$2" -v share="$3" -v floor="$4" '
    BEGIN {
      second_ns = second * 1e9
      bound = share * second_ns; if (bound < floor) bound = floor
      miss = written - second_ns; if (miss < 0) miss = -miss
      printf "%s %.5f %.5f %.5f\n", (miss <= bound ? "ok" : "bad"), second_ns, miss, bound
    }'
}

# ---- nand4_1: written entries against the second deck ------------------------------

lookup() {
  "$foldleak" lookup --lib "$lib" --cell "$1" --pin "$2" --related A --table "$3" --row "$4" --column "$5"
}
if ! fall=$(lookup sg13g2_nand4_1 Y cell_fall 2 3) || ! rise=$(lookup sg13g2_nand4_1 Y cell_rise 2 3); then
  echo "timing_check: no timing of sg13g2_nand4_1 at $corner in ${lib#"$root/"}" >&2
  exit 1
fi
read -r slew_ns load_pf fall_ns <<< "$fall"
read -r rise_slew_ns rise_load_pf rise_ns <<< "$rise"
second_s=$(second "${kit}_nand4_1_timing" "$slew_ns" "$load_pf") || exit 1

read -r state second_ns miss_ns bound_ns <<< "$(judge "$fall_ns" "$second_s" 0.02 0.001)"
detail="written cell_fall $fall_ns ns at $slew_ns ns and $load_pf pF, second deck $second_ns ns, off by $miss_ns ns against $bound_ns ns"
record second_simulation_nand4_1 "$state" "$detail"
echo "      $detail"

# the same bound must reject the other edge's entry
read -r state _ swapped_ns _ <<< "$(judge "$rise_ns" "$second_s" 0.02 0.001)"
if [ "$state" = bad ]; then
  record swapped_edge_rejected ok ""
else
  record swapped_edge_rejected bad "cell_rise $rise_ns ns at $rise_slew_ns ns and $rise_load_pf pF lies within $bound_ns ns of the fall delay"
fi

# ---- ebufn_2: the load index holds Z's own capacitance ----------------------------

if ! entry=$(lookup sg13g2_ebufn_2 Z cell_rise 0 0); then
  echo "timing_check: no timing of sg13g2_ebufn_2 at $corner in ${lib#"$root/"}" >&2
  exit 1
fi
read -r slew_ns index_pf rise_ns <<< "$entry"
# Z's rise_capacitance as the library writes it, in pF
own_pf=$(awk '
  /^  cell \(/ { cell = ($0 ~ /cell \(sg13g2_ebufn_2\)/) }
  cell && /^    pin \(/ { pin = ($0 ~ /pin \(Z\)/) }
  cell && pin && $1 == "rise_capacitance" { sub(/;/, "", $3); print $3; exit }' "$lib")
if [ -z "$own_pf" ]; then
  echo "timing_check: sg13g2_ebufn_2's pin Z has no rise_capacitance in ${lib#"$root/"}" >&2
  exit 1
fi
external_pf=$(awk -v index_pf="$index_pf" -v own="$own_pf" 'BEGIN { printf "%.6e", index_pf - own }')
if ! awk -v x="$external_pf" 'BEGIN { exit !(x > 0) }'; then
  echo "timing_check: sg13g2_ebufn_2's first load index $index_pf pF is not above Z's rise_capacitance $own_pf pF" >&2
  exit 1
fi
second_s=$(second "${kit}_ebufn_2_timing" "$slew_ns" "$external_pf") || exit 1
read -r state second_ns miss_ns bound_ns <<< "$(judge "$rise_ns" "$second_s" 0.05 0.002)"
detail="written cell_rise $rise_ns ns at $slew_ns ns and $index_pf pF, second deck $second_ns ns with $external_pf pF external, off by $miss_ns ns against $bound_ns ns"
record ebufn_2_load_holds_own_capacitance "$state" "$detail"
echo "      $detail"

echo "timing_check: $passed passed, $failed failed, $missed listed misses ($(awk -v b="$begin" -v e="$(date +%s.%N)" 'BEGIN { printf "%.1f", e - b }') s)"
[ "$failed" -eq 0 ]
