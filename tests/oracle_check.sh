#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# oracle_check.sh    oracle cases on copies of a written library
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
binary=target/release/foldleak
kit=sg13g2_stdcell
corner=typ_1p20V_125C

for tool in awk grep; do
  command -v "$tool" > /dev/null || { echo "oracle_check: $tool not found" >&2; exit 1; }
done
lib=$root/build/lib/$kit/foldleak_${kit}__$corner.lib
if ! grep -qx "$corner" "$root/build/lib/$kit/written.txt" 2> /dev/null || [ ! -f "$lib" ]; then
  echo "oracle_check: $kit does not write $corner ($lib), so no case can run" >&2
  exit 1
fi

work=$(mktemp -d /tmp/oracle_check.XXXXXX)
trap 'rm -rf "$work"' EXIT

source "$(dirname "$0")/record.sh"
record_logs=$work

# ---- helpers -----------------------------------------------------------------

# copy of the library with two when strings of one cell exchanged
swapped() {
  local cell=$1 first=$2 second=$3 out=$4
  awk -v cell="cell ($cell)" -v first="when : \"$first\";" -v second="when : \"$second\";" '
    /^  cell \(/ { inside = index($0, cell) > 0 }
    inside && index($0, first)  { print substr($0, 1, index($0, first) - 1) second; swaps++; next }
    inside && index($0, second) { print substr($0, 1, index($0, second) - 1) first; swaps++; next }
    { print }
    END { if (swaps != 2) exit 1 }
  ' "$lib" > "$out"
}

# oracle on one cell of a library, exit status in $status
oracle() {
  local name=$1 cell=$2 library=$3
  (cd "$root" && "$binary" oracle --kit "$kit" --corner "$corner" --cells "$cell" --lib "$library") \
    > "$work/$name.out" 2>&1
  status=$?
}

# ---- cases -------------------------------------------------------------------

# the written library passes, with every stored value read back on its rail
oracle written dlhq_1 "$lib"
if [ "$status" -eq 0 ] && [ "$(grep -c '^sg13g2_dlhq_1 .* \(qint\|qint_b\|Q\) .* pass$' "$work/written.out")" -eq 12 ]; then
  record written ok ""
else
  record written bad "exit status $status, or not 12 read-back levels passed"
fi

# dlhq_1's two stored states with D and GATE low differ by 3.9 % at this corner, inside
# the 5 % bound, so exchanging their when strings is not caught; a listed miss
if ! swapped sg13g2_dlhq_1 'Q&!D&!GATE' '!Q&!D&!GATE' "$work/swap.lib"; then
  record latch_swap bad "the two when strings of sg13g2_dlhq_1 are not in $lib"
else
  oracle latch_swap dlhq_1 "$work/swap.lib"
  errors=$(awk '$1 == "sg13g2_dlhq_1" && $2 ~ /^!D&!GATE&!?Q$/ && $3 ~ /^[0-9.]+e[-+]?[0-9]+$/ { printf "%s %s %%, ", $2, $5 }' "$work/latch_swap.out")
  if [ "$status" -ne 0 ]; then
    record latch_swap ok ""
  else
    record latch_swap miss "passed, errors ${errors%, } (signoff/pending foldleak:part:fault_latch_swap_dlhq_1)"
  fi
fi

echo "$passed passed, $failed failed"
[ "$missed" -eq 0 ] || echo "$missed listed misses"
[ "$failed" -eq 0 ]
