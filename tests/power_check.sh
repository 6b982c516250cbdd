#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# power_check.sh    cases of the OpenSTA power check
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
kit=sg13g2_stdcell
foldleak=$root/target/release/foldleak

for tool in sta awk sed; do
  if ! command -v "$tool" > /dev/null; then
    echo "power_check: $tool not found" >&2
    exit 1
  fi
done
if [ ! -x "$foldleak" ]; then
  echo "power_check: $foldleak not built" >&2
  exit 1
fi

# first written corner of the kit, whose results.json the cases read
corner=$(head -n 1 "$root/build/lib/$kit/written.txt" 2> /dev/null)
if [ -z "$corner" ]; then
  echo "power_check: $kit writes no library (build/lib/$kit/written.txt), so no case can run" >&2
  exit 1
fi
lib=$root/build/lib/$kit/foldleak_${kit}__$corner.lib
if [ ! -f "$lib" ]; then
  echo "power_check: $lib is missing" >&2
  exit 1
fi

work=$(mktemp -d /tmp/power_check.XXXXXX)
trap 'rm -rf "$work"' EXIT

source "$(dirname "$0")/record.sh"
record_logs=$work

# ---- netlists and probability sets -------------------------------------------

cat > "$work/inverter.v" <<'EOF'
module inverter (a, y);
  input a;
  output y;
  sg13g2_inv_1 u0 (.A(a), .Y(y));
endmodule
EOF

cat > "$work/latch.v" <<'EOF'
module latch (d, gate, q);
  input d;
  input gate;
  output q;
  sg13g2_dlhq_1 u0 (.D(d), .GATE(gate), .Q(q));
endmodule
EOF

# nand4_1 driving inv_1 and buf_8, where OpenSTA 3.1.0 without pin
# probabilities takes the nand's output at 0.5 (a probability of 0.9856 here)
cat > "$work/chain.v" <<'EOF'
module chain (a, b, c, d, y, z);
  input a;
  input b;
  input c;
  input d;
  output y;
  output z;
  wire n;
  sg13g2_nand4_1 u0 (.A(a), .B(b), .C(c), .D(d), .Y(n));
  sg13g2_inv_1 u1 (.A(n), .Y(y));
  sg13g2_buf_8 u2 (.A(n), .X(z));
endmodule
EOF

cat > "$work/inverter.sets" <<'EOF'
set   a
ones  1
half  0.5
EOF

# q is the stored value, set apart from d
cat > "$work/latch.sets" <<'EOF'
set      d    gate q
given    0.3  0.8  0.6
swapped  0.8  0.3  0.6
EOF

cat > "$work/chain.sets" <<'EOF'
set    a    b    c    d
brief  0.3  0.8  0.6  0.1
EOF

# ---- helpers -----------------------------------------------------------------

# probabilities of one set into $work/NAME.txt, exit status in $status
probabilities() {
  local name=$1 design=$2 set=$3
  "$foldleak" --root "$root" probabilities --kit "$kit" --netlist "$work/$design.v" \
    --inputs "$work/$design.sets" --set "$set" --out "$work/$name.txt" \
    > "$work/$name.out" 2>&1
  status=$?
}

# foldleak power against OpenSTA on one library, exit status in $status
power() {
  local name=$1 design=$2 library=$3
  "$foldleak" --root "$root" power --kit "$kit" --corner "$corner" --netlist "$work/$design.v" \
    --probabilities "$work/$name.txt" --lib "$library" --out "$work/$name" \
    >> "$work/$name.out" 2>&1
  status=$?
}

expect_pass() {
  local name=$1 design=$2 set=$3 library=$4
  probabilities "$name" "$design" "$set"
  if [ "$status" -ne 0 ]; then
    record "$name" bad "foldleak probabilities ended with $status"
    return
  fi
  power "$name" "$design" "$library"
  if [ "$status" -ne 0 ]; then
    record "$name" bad "exit status $status, expected 0"
  else
    record "$name" ok ""
  fi
}

# run that must fail with the given message
expect_fail() {
  local name=$1 design=$2 set=$3 library=$4 message=$5
  probabilities "$name" "$design" "$set"
  if [ "$status" -eq 0 ]; then
    power "$name" "$design" "$library"
  fi
  if [ "$status" -eq 0 ]; then
    record "$name" bad "exit status 0, expected a failure with '$message'"
  elif ! grep -qF -- "$message" "$work/$name.out"; then
    record "$name" bad "exit status $status without '$message'"
  else
    record "$name" ok ""
  fi
}

# copy of the library with one value of a cell's state scaled
scaled() {
  local cell=$1 when=$2 factor=$3 out=$4
  awk -v cell="cell (sg13g2_$cell)" -v when="when : \"$when\";" -v factor="$factor" '
    index($0, "cell (") { inside = index($0, cell) > 0 }
    inside && index($0, when) { armed = 1 }
    armed && /value :/ {
      match($0, /value : [^;]*/)
      value = substr($0, RSTART + 8, RLENGTH - 8)
      sub(/value : [^;]*/, sprintf("value : %.7e", value * factor))
      armed = 0
      done = 1
    }
    { print }
    END { if (!done) exit 1 }
  ' "$lib" > "$out"
}

# copy of the library with one state of a cell on another pg pin
other_pg_pin() {
  local cell=$1 when=$2 out=$3
  awk -v cell="cell (sg13g2_$cell)" -v when="when : \"$when\";" '
    index($0, "cell (") { inside = index($0, cell) > 0 }
    inside && index($0, when) { armed = 1 }
    armed && /related_pg_pin : VDD/ {
      sub(/VDD/, "VSS")
      armed = 0
      done = 1
    }
    { print }
    END { if (!done) exit 1 }
  ' "$lib" > "$out"
}

# ---- cases -------------------------------------------------------------------

expect_pass inverter_ones       inverter ones  "$lib"
expect_pass inverter_half       inverter half  "$lib"
expect_pass latch_given         latch    given   "$lib"
expect_pass latch_swapped       latch    swapped "$lib"
expect_pass nand4_chain         chain    brief   "$lib"

# inv_1 with A high has all its probability in state A, so a scaled A moves
# OpenSTA's figure by the factor itself
for case in "2pct 1.02 fail" "1p1pct 1.011 fail" "0p9pct 1.009 pass" "minus_1p1pct 0.989 fail"; do
  set -- $case
  if ! scaled inv_1 A "$2" "$work/scaled_$1.lib"; then
    record "inverter_state_$1" bad "no state A of inv_1 in $lib"
  elif [ "$3" = pass ]; then
    expect_pass "inverter_state_$1" inverter ones "$work/scaled_$1.lib"
  else
    expect_fail "inverter_state_$1" inverter ones "$work/scaled_$1.lib" "OpenSTA differs from foldleak power by more than 1 %"
  fi
done

# a state on VSS is dropped by OpenSTA and charged at the cell's mean
if other_pg_pin inv_1 '!A' "$work/vss.lib"; then
  expect_fail wrong_pg_pin inverter half "$work/vss.lib" "OpenSTA differs from foldleak power by more than 1 %"
else
  record wrong_pg_pin bad "no state !A of inv_1 in $lib"
fi

# every value read a thousand times too large
sed 's/leakage_power_unit : "1pW"/leakage_power_unit : "1nW"/' "$lib" > "$work/unit.lib"
if cmp -s "$lib" "$work/unit.lib"; then
  record wrong_unit bad "$lib has no leakage_power_unit of 1pW"
else
  expect_fail wrong_unit inverter half "$work/unit.lib" "OpenSTA differs from foldleak power by more than 1 %"
fi

# inputs that the Tcl cannot use
printf 'set a\nones 1.5\n' > "$work/garbled.sets"
cp "$work/inverter.v" "$work/garbled.v"
expect_fail garbled_set      garbled  ones "$lib" "1.5 lies outside 0 to 1"
probabilities missing_net inverter half
sed -i '/^y /d' "$work/missing_net.txt"
power missing_net inverter "$lib"
if [ "$status" -ne 0 ] && grep -qF "no probability for net y" "$work/missing_net.out"; then
  record missing_net ok ""
else
  record missing_net bad "exit status $status without 'no probability for net y'"
fi
expect_fail absent_library   inverter ones "$work/absent.lib" "LIB file $work/absent.lib cannot be read"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
