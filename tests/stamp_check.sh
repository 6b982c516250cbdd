#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# stamp_check.sh    rebuild of one corner after a changed temperature
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
kit=sg13g2_stdcell
corner=typ_1p20V_150C
binary=target/release/foldleak
limits=spec/$kit.limits.toml
begin=$(date +%s.%N)

fail_early() {
  echo "stamp_check: $1" >&2
  exit 1
}

for tool in make cp find stat sed cmp sha256sum awk; do
  command -v "$tool" > /dev/null || fail_early "$tool not found"
done
[ -n "${PDK_ROOT:-}" ]             || fail_early "PDK_ROOT is not set"
[ -f "$root/Makefile" ]            || fail_early "no Makefile in $root"
[ -f "$root/$limits" ]             || fail_early "no $limits in $root"
[ -d "$root/build/lib/$kit" ]      || fail_early "no build/lib/$kit in $root, run make first"
[ -x "$root/$binary" ]             || fail_early "no $binary in $root, run make first"

work=$(mktemp -d /tmp/stamp_check.XXXXXX)
trap 'rm -rf "$work"' EXIT
copy=$work/tree

source "$(dirname "$0")/record.sh"

# ---- helpers -----------------------------------------------------------------


# make in the copy, apart from any make that runs this script
# The copies judge the leakage flow, so they time only the sample of kit.toml [timing],
# whose results the copy's cache already holds.
copy_make() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -C "$copy" TIMING=sample "$@"
}

# modification times, one "path time" line per file, in a fixed order
times_of() {
  local path
  for path in "$@"; do
    printf '%s %s\n' "$path" "$(stat -c %y "$copy/$path" 2> /dev/null || echo missing)"
  done
}

# ---- copy of the project -----------------------------------------------------

# The copy keeps every modification time, so make sees the same tree.
mkdir -p "$copy/target/release"
find "$root" -mindepth 1 -maxdepth 1 ! -name .git ! -name target ! -name .cargo-home \
  -exec cp -a {} "$copy/" \; || fail_early "cannot copy $root"
cp -a "$root/$binary" "$copy/$binary" || fail_early "cannot copy $binary"
limits_sum=$(sha256sum "$root/$limits")

copy_make -q "$binary" || fail_early "$binary is older than its sources, run make first"

corners=$(copy_make -s --eval 'corners: ; @echo $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(k)/$(c)))' corners) ||
  fail_early "cannot list the corners from the Makefile"
cells=$(copy_make -s cells KIT="$kit")
[ -n "$cells" ] || fail_early "no cells of $kit from make cells"
case " $corners " in
  *" $kit/$corner "*) ;;
  *) fail_early "the Makefile builds no $kit $corner" ;;
esac

# ---- baseline ----------------------------------------------------------------

copy_make -j3 all > "$work/baseline.log" 2>&1 || {
  tail -20 "$work/baseline.log"
  fail_early "make all failed on the copy"
}

hot=()
others=()
for entry in $corners; do
  for fragment in "$copy"/build/lib/"$entry"/*.lib; do
    name=${fragment#"$copy/"}
    case $name in
      */header.lib | */footer.lib) continue ;;
    esac
    if [ "$entry" = "$kit/$corner" ]; then
      hot+=("$name")
    else
      others+=("$name")
    fi
  done
done
stamps=()
for entry in $corners; do
  stamps+=("build/stamp/$entry.stamp")
done
library=build/lib/$kit/foldleak_${kit}__$corner.lib

hot_before=$(times_of "${hot[@]}")
others_before=$(times_of "${others[@]}")
stamps_before=$(times_of "${stamps[@]}")

count=$(echo "$cells" | wc -w)
if [ "${#hot[@]}" -eq "$count" ] && [ "${#others[@]}" -gt 0 ]; then
  record baseline ok ""
else
  record baseline bad "${#hot[@]} fragments at $corner for $count cells, ${#others[@]} at other corners"
fi

# ---- changed temperature -----------------------------------------------------

# only the copy's limits are edited
sed -i "/^name *= *\"$corner\"/,/^temp/ s/^temp\( *\)= *150\$/temp\1= 140/" "$copy/$limits"
if cmp -s "$root/$limits" "$copy/$limits"; then
  record edit_limits bad "temp of $corner in the copy's $limits is still 150"
else
  record edit_limits ok ""
fi

copy_make -j3 all > "$work/changed.log" 2>&1
status=$?
if [ "$status" -eq 0 ]; then
  record changed_make ok ""
else
  record changed_make bad "exit status $status"
  tail -20 "$work/changed.log" | sed 's/^/      /'
fi

# every fragment of the corner rebuilt
missed=""
for name in "${hot[@]}"; do
  cell=$(basename "$name" .lib)
  before=$(grep -F "$name " <<< "$hot_before")
  after=$(times_of "$name")
  if [ "$before" = "$after" ] ||
     ! grep -qF -- "characterise --kit $kit --corner $corner --cell $cell" "$work/changed.log"; then
    missed+=" $cell"
  fi
done
if [ -z "$missed" ]; then
  record corner_rebuilt ok ""
else
  record corner_rebuilt bad "not rebuilt at $corner:$missed"
fi

# no fragment of another corner
others_after=$(times_of "${others[@]}")
workers=$(grep -F "characterise --kit" "$work/changed.log" | grep -vF -- "--corner $corner " )
if [ "$others_before" = "$others_after" ] && [ -z "$workers" ]; then
  record others_kept ok ""
else
  record others_kept bad "$(diff <(echo "$others_before") <(echo "$others_after") | grep '^>' | head -3) $workers"
fi

# one stamp rewritten, at 140 C
stamps_after=$(times_of "${stamps[@]}")
changed=$(diff <(echo "$stamps_before") <(echo "$stamps_after") | sed -n 's/^> \([^ ]*\) .*/\1/p')
if [ "$changed" = "build/stamp/$kit/$corner.stamp" ] &&
   grep -qE '^temp +140$' "$copy/$changed"; then
  record stamp_rewritten ok ""
else
  record stamp_rewritten bad "rewritten: '${changed//$'\n'/ }'"
fi

# library at 140 C
nominal=$(sed -n 's/^ *nom_temperature *: *\([^;]*\);.*/\1/p' "$copy/$library" 2> /dev/null)
condition=$(sed -n '/^ *operating_conditions *(/,/}/ s/^ *temperature *: *\([^;]*\);.*/\1/p' "$copy/$library" 2> /dev/null)
if [ "$nominal" = 140 ] && [ "$condition" = 140 ]; then
  record library_at_140 ok ""
else
  record library_at_140 bad "nom_temperature '$nominal', operating_conditions temperature '$condition'"
fi

# ---- second make -------------------------------------------------------------

fragments_before=$(times_of "${hot[@]}" "${others[@]}" "$library")
copy_make -j3 all > "$work/again.log" 2>&1
status=$?
fragments_after=$(times_of "${hot[@]}" "${others[@]}" "$library")
if [ "$status" -eq 0 ] && [ "$fragments_before" = "$fragments_after" ] && [ ! -s "$work/again.log" ]; then
  record second_make_idle ok ""
else
  record second_make_idle bad "exit status $status, output: $(head -3 "$work/again.log")"
fi

# ---- project left alone ------------------------------------------------------

if [ "$(sha256sum "$root/$limits")" = "$limits_sum" ]; then
  record project_limits_kept ok ""
else
  record project_limits_kept bad "$root/$limits changed during the test"
fi

echo "$passed passed, $failed failed, $(awk -v a="$begin" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }') s"
[ "$failed" -eq 0 ]
