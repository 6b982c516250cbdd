#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# temps_check.sh    corners added from CELLS and TEMPS
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
binary=target/release/foldleak
begin=$(date +%s.%N)

fail_early() {
  echo "temps_check: $1" >&2
  exit 1
}

for tool in make cp find grep sed cmp awk; do
  command -v "$tool" > /dev/null || fail_early "$tool not found"
done
[ -n "${PDK_ROOT:-}" ]                    || fail_early "PDK_ROOT is not set"
[ -x "$root/$binary" ]                    || fail_early "no $binary in $root, run make first"
[ -f "$root/build/lib/sg13g2_stdcell/written.txt" ] || fail_early "no build/lib in $root, run make first"

work=$(mktemp -d /tmp/temps_check.XXXXXX)
trap 'rm -rf "$work"' EXIT
copy=$work/tree

source "$(dirname "$0")/record.sh"
record_logs=$work

# ---- helpers -----------------------------------------------------------------

# make in the copy, apart from any make that runs this script
# The copies judge the leakage flow, so they time only the sample of kit.toml [timing],
# whose results the copy's cache already holds.
copy_make() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -C "$copy" TIMING=sample "$@"
}

# written cells of a corner in the kit comparison's report, or "none"
written_at() {
  awk -v corner="$2" '$1 == corner && ($2 == "yes" || $2 == "no") { $1 = ""; $2 = ""; sub(/^ +/, ""); print; exit }' \
    "$copy/build/reports/compare_$1.txt"
}

run_folders() {
  find "$copy/build/run" -mindepth 3 -maxdepth 3 -type d | wc -l
}

# ---- copy of the project -----------------------------------------------------

mkdir -p "$copy/target/release"
find "$root" -mindepth 1 -maxdepth 1 ! -name .git ! -name target ! -name .cargo-home \
  -exec cp -a {} "$copy/" \; || fail_early "cannot copy $root"
cp -a "$root/$binary" "$copy/$binary" || fail_early "cannot copy $binary"
copy_make -q "$binary" || fail_early "$binary is older than its sources, run make first"

# ---- malformed lists ---------------------------------------------------------

folders=$(run_folders)
fragment=$(cat "$copy/build/corners/corners.mk" 2> /dev/null)
while IFS='|' read -r name cells temps expected; do
  copy_make -j3 all CELLS="$cells" TEMPS="$temps" > "$work/$name.out" 2>&1
  status=$?
  if [ "$status" -eq 0 ]; then
    record "$name" bad "make passed CELLS='$cells' TEMPS='$temps'"
  elif ! grep -qF -- "$expected" "$work/$name.out"; then
    record "$name" bad "no '$expected' in the output"
  elif grep -qF "characterise --kit" "$work/$name.out" || [ "$(run_folders)" -ne "$folders" ]; then
    record "$name" bad "a worker started"
  elif [ "$(cat "$copy/build/corners/corners.mk" 2> /dev/null)" != "$fragment" ]; then
    record "$name" bad "build/corners/corners.mk changed"
  else
    record "$name" ok ""
  fi
done << 'EOF'
temps_word||25 hot|'hot' is not a temperature in C
temps_repeated||85 25 85|85 C is given twice
temps_below_limit||-274|-274 C is below -273 C
cells_unknown|nand4_1 nand5_1|85|nand5_1 is a cell of no kit
cells_refused|fill_1 inv_1||sg13g2_fill_1 is refused, because it has no function
cells_inout|sighold||sg13g2_sighold is refused, because pin
cells_statetable|dlclkp_1||sky130_fd_sc_hd__dlclkp_1 is refused, because it has a statetable
EOF

# ---- one added temperature ---------------------------------------------------

copy_make -j3 all TEMPS=85 > "$work/added.out" 2>&1
status=$?
if [ "$status" -eq 0 ]; then
  record added ok ""
else
  record added bad "make all TEMPS=85 exited $status"
fi

# every cell characterised at 85 C on both kits, none marked as an extrapolation
missing=""
for entry in sky130_fd_sc_hd/tt_085C_1v80 sg13g2_stdcell/typ_1p20V_85C; do
  kit=${entry%/*}
  for cell in $(copy_make -s cells KIT="$kit"); do
    path=$copy/build/run/$entry/$cell/results.json
    grep -qE '"extrapolated": *false' "$path" 2> /dev/null || missing+=" $entry/$cell"
  done
done
if [ -z "$missing" ]; then
  record added_characterised ok ""
else
  record added_characterised bad "no record at 85 C, or one marked as an extrapolation:$missing"
fi

# sg13g2 writes the cells written at typ_1p20V_25C, which shares its process and is the
# nearest reference temperature below, and at slow_1p08V_125C, the nearest above
added=$(written_at sg13g2_stdcell typ_1p20V_85C)
below=$(written_at sg13g2_stdcell typ_1p20V_25C)
above=$(written_at sg13g2_stdcell slow_1p08V_125C)
both=$(for cell in $below; do case " $above " in *" $cell "*) printf '%s ' "$cell" ;; esac; done)
if [ -n "$added" ] && [ "$added " = "$both" ] &&
   [ -f "$copy/build/lib/sg13g2_stdcell/foldleak_sg13g2_stdcell__typ_1p20V_85C.lib" ] &&
   grep -qx typ_1p20V_85C "$copy/build/lib/sg13g2_stdcell/written.txt"; then
  record sg13g2_85_written ok ""
else
  record sg13g2_85_written bad "written '$added', at both typ_1p20V_25C and slow_1p08V_125C '$both'"
fi

# sky130 leaves it out, because tt_100C_1v80, the nearest reference temperature above
# and a corner of its process, writes nothing
added=$(written_at sky130_fd_sc_hd tt_085C_1v80)
needed=$(written_at sky130_fd_sc_hd tt_100C_1v80)
if [ "$added" = none ] && [ "$needed" = none ] &&
   grep -q '^sky130_fd_sc_hd:liberty:tt_085C_1v80/present .*cannot map a design' "$copy/build/reports/compare_sky130_fd_sc_hd.txt" &&
   [ ! -e "$copy/build/lib/sky130_fd_sc_hd/foldleak_sky130_fd_sc_hd__tt_085C_1v80.lib" ]; then
  record sky130_85_left_out ok ""
else
  record sky130_85_left_out bad "written '$added', at tt_100C_1v80 '$needed'"
fi

# sign-off lists untouched; assemble held the locked corners to them in the make above
changed=""
for file in signoff/pending signoff/sky130_fd_sc_hd.toml signoff/sg13g2_stdcell.toml spec/sky130_fd_sc_hd.limits.toml spec/sg13g2_stdcell.limits.toml; do
  cmp -s "$root/$file" "$copy/$file" || changed+=" $file"
done
if [ -z "$changed" ]; then
  record signoff_lists_kept ok ""
else
  record signoff_lists_kept bad "changed:$changed"
fi

# both datasheets draw 85 C, the sg13g2 one as written and on its records
sheets=$copy/build/datasheets
if grep -q '"typ_1p20V_85C (85 C) W"' "$sheets/sg13g2_stdcell/nand4_1.csv" 2> /dev/null &&
   grep -q '"tt_085C_1v80 (85 C) W, not written"' "$sheets/sky130_fd_sc_hd/nand4_1.csv" 2> /dev/null &&
   (cd "$copy" && "$binary" datasheet --kit sg13g2_stdcell --cell nand4_1 --check) > "$work/added_sheet.out" 2>&1 &&
   grep -qF "at typ_1p20V_m40C, typ_1p20V_25C, typ_1p20V_85C, typ_1p20V_125C, typ_1p20V_150C" "$work/added_sheet.out"; then
  record added_sheet ok ""
else
  record added_sheet bad "85 C missing from a datasheet, or the drawing misses its records"
fi

# oracle on the added library alone; make oracle would check every written corner
report=build/reports/oracle_sg13g2_stdcell_typ_1p20V_85C.txt
copy_make -j3 "$report" TEMPS=85 > "$work/added_oracle.out" 2>&1
status=$?
if [ "$status" -eq 0 ] && [ -f "$copy/$report" ] && grep -qF "oracle --kit sg13g2_stdcell --corner typ_1p20V_85C" "$work/added_oracle.out"; then
  record added_oracle ok ""
else
  record added_oracle bad "make oracle TEMPS=85 exited $status"
fi

# ---- cells chosen by CELLS --------------------------------------------------

# Two cells that kit.toml does not list, with the mapping candidates at every corner.
# sg13g2 lacks dfrtp_1, and sky130 writes no corner, so neither new cell is written
# there; sg13g2 writes a21oi_1 where it passes. The run is not held to the signoff lists.
copy_make -j3 all CELLS='a21oi_1 dfrtp_1' > "$work/chosen.out" 2>&1
status=$?
failure_record=$copy/build/run/sky130_fd_sc_hd/tt_150C_1v80/dfrtp_1/failed.txt
if [ "$status" -ne 0 ]; then
  record chosen_cells bad "make all CELLS='a21oi_1 dfrtp_1' exited $status"
elif ! grep -q "sg13g2_stdcell lacks dfrtp_1" "$work/chosen.out"; then
  record chosen_cells bad "no line that sg13g2_stdcell lacks dfrtp_1"
elif ! grep -q "not held to the signoff lists" "$work/chosen.out"; then
  record chosen_cells bad "no line that the libraries are not held to the signoff lists"
elif ! grep -q "sky130_fd_sc_hd__dfrtp_1" "$copy/build/reports/compare_sky130_fd_sc_hd.txt"; then
  record chosen_cells bad "the sky130 comparison does not judge dfrtp_1"
elif ! written_at sg13g2_stdcell typ_1p20V_25C | grep -qw a21oi_1 ||
     written_at sg13g2_stdcell typ_1p20V_25C | grep -qw mux4_1; then
  record chosen_cells bad "typ_1p20V_25C writes '$(written_at sg13g2_stdcell typ_1p20V_25C)', expected a21oi_1 and no mux4_1"
elif ! grep -q "cell (sg13g2_a21oi_1)" "$copy/build/lib/sg13g2_stdcell/foldleak_sg13g2_stdcell__typ_1p20V_25C.lib"; then
  record chosen_cells bad "the typ_1p20V_25C library holds no sg13g2_a21oi_1"
else
  record chosen_cells ok ""
fi

# sky130 dfrtp_1's worker fails at tt_150C_1v80 (a move that its step passes over), and
# the run goes on with the reason left in the run folder
if [ -s "$failure_record" ] && grep -q "sky130_fd_sc_hd tt_150C_1v80 dfrtp_1 not characterised" "$work/chosen.out"; then
  record chosen_failure ok ""
else
  record chosen_failure miss "no failure record at ${failure_record#"$copy/"}, so the failed-worker path is not exercised here"
fi

# ---- defaults again ----------------------------------------------------------

copy_make -j3 all > "$work/defaults.out" 2>&1
status=$?
if [ "$status" -eq 0 ] && ! grep -q 85C "$copy/build/lib/sg13g2_stdcell/written.txt" &&
   ! grep -q 85C "$copy/build/reports/compare_sg13g2_stdcell.txt"; then
  record defaults_again ok ""
else
  record defaults_again bad "exit status $status, or an 85 C corner is still listed"
fi

echo "$passed passed, $failed failed, $(awk -v a="$begin" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }') s"
[ "$failed" -eq 0 ]
