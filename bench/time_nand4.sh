#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# time_nand4.sh    foldleak time against one ngspice run per point
# ------------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
# KIT and CORNER choose another kit's nand4_1
kit=${KIT:-sg13g2_stdcell}
corner=${CORNER:-typ_1p20V_25C}
cell=nand4_1
foldleak=$root/target/release/foldleak
work=$root/build/bench/time_nand4_${KIT:-sg13g2_stdcell}

# STRIDE=n times every n-th point of the per-point method and scales by count
stride=${STRIDE:-1}

pdk=$(sed -n 's/^PDK *= *"\(.*\)"/\1/p' "$root/kits/$kit/kit.toml")
export OMP_NUM_THREADS=1 TMPDIR=${TMPDIR:-/tmp} PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=$pdk

for tool in ngspice jq awk taskset; do
  if ! command -v "$tool" > /dev/null; then
    echo "time_nand4: $tool not found" >&2
    exit 1
  fi
done
if [ ! -x "$foldleak" ]; then
  echo "time_nand4: ${foldleak#"$root/"} is missing; run cargo build --release first" >&2
  exit 1
fi
if ! [[ $stride =~ ^[1-9][0-9]*$ ]]; then
  echo "time_nand4: STRIDE must be a positive integer, not '$stride'" >&2
  exit 1
fi

# ---- one core ----------------------------------------------------------------

# Both methods run on the first allowed core, one after the other. Cores 0 and 1
# are kept for CI timing, so a first core below 2 is refused.
core=${CORE:-$(taskset -pc $$ | sed 's/.*: *//; s/[-,].*//')}
if ! [[ $core =~ ^[0-9]+$ ]] || [ "$core" -lt 2 ]; then
  echo "time_nand4: core '$core' is not one of 2-7; run under taskset -c 2-7 or set CORE" >&2
  exit 1
fi
taskset -pc "$core" $$ > /dev/null

rm -rf "$work"
mkdir -p "$work/root" "$work/points"
cp -r "$root/kits" "$root/spec" "$work/root/"

TIMEFORMAT='%R %U %S'

# ---- worker ------------------------------------------------------------------

# The worker runs in a scratch root, so its timing cache starts empty and the
# tree's build/cache is left alone. It reads the kit's Liberty and netlist only.
echo "worker: foldleak time --kit $kit --corner $corner --cell $cell on core $core"
if ! { time "$foldleak" --root "$work/root" time --kit "$kit" --corner "$corner" --cell "$cell" \
    > "$work/worker.log" 2>&1 ; } 2> "$work/worker.time"; then
  echo "time_nand4: the worker failed" >&2
  tail -5 "$work/worker.log" >&2
  exit 1
fi
read -r worker_wall worker_user worker_sys < "$work/worker.time"
sed 's/^/  /' "$work/worker.log"

run_dir=$work/root/build/run/$kit/$corner/$cell
timing=$run_dir/timing.json
deck=$run_dir/timing/timing.sp
transients=$(jq '.cost.transients' "$timing")
worker_cpu=$(awk -v u="$worker_user" -v s="$worker_sys" 'BEGIN { printf "%.2f", u + s }')

# ---- per-point decks ---------------------------------------------------------

# Only a single side state per arc can be replayed, because timing.json does not
# say which of several gave each point.
several=$(jq -r '.arcs[] | select((.side_states | length) != 1) | .related_pin' "$timing")
if [ -n "$several" ]; then
  echo "time_nand4: arcs from $several have more than one side state" >&2
  exit 1
fi
if [ "$(jq '.left_out | length' "$timing")" -ne 0 ]; then
  echo "time_nand4: the worker left arcs out; see $timing" >&2
  exit 1
fi

# one row per table point: related pin, pin, sense, side state, output edge,
# slew, load, written delay, written transition
jq -r '
  .arcs[] as $arc
  | $arc.tables[] | select(.name | startswith("cell_")) as $delay
  | ($delay.name | ltrimstr("cell_")) as $edge
  | ($arc.tables[] | select(.name == $edge + "_transition")) as $slew
  | range(0; $delay.index_1_s | length) as $i
  | range(0; $delay.index_2_f | length) as $j
  | [$arc.related_pin, $arc.pin, $arc.timing_sense, $arc.side_states[0], $edge,
     $delay.index_1_s[$i], $delay.index_2_f[$j], $delay.values_s[$i][$j], $slew.values_s[$i][$j]]
  | @tsv' "$timing" > "$work/points.tsv"
thresholds=$(jq -r '.thresholds | [.input_rise_pct, .input_fall_pct, .output_rise_pct, .output_fall_pct,
  .slew_lower_rise_pct, .slew_upper_rise_pct, .slew_lower_fall_pct, .slew_upper_fall_pct, .slew_derate] | @tsv' "$timing")
options=$(jq -r '.options' "$timing")

# models and netlist as a plain characteriser names them
kit_path() {
  local value
  value=$(sed -n "s/^$1 *= *\"\(.*\)\"/\1/p" "$root/kits/$kit/kit.toml")
  echo "${value//\$PDK_ROOT/$PDK_ROOT}"
}
netlist=$(kit_path netlist)
spiceinit=$(kit_path spiceinit)
{ cat "$spiceinit"; printf '\n* one OpenMP thread a run\nset num_threads=1\n'; } > "$work/points/.spiceinit"

# The stop time is the input's 50 % crossing plus the written delay and three
# written transitions, which is past the 99 % point where the worker stops. A
# plain characteriser does not know these in advance, so this favours it.
awk -F '\t' -v deck="$deck" -v netlist="$netlist" -v options="$options" -v thresholds="$thresholds" \
    -v folder="$work/points" -v stride="$stride" '
  BEGIN {
    split(thresholds, t, "\t")
    in_pct["rise"] = t[1]; in_pct["fall"] = t[2]; out_pct["rise"] = t[3]; out_pct["fall"] = t[4]
    lower["rise"] = t[5]; upper["rise"] = t[6]; lower["fall"] = t[7]; upper["fall"] = t[8]; derate = t[9]

    # session options in order, the later value of a name kept
    gsub(/; *option /, " ", options)
    n = split(options, words, " ")
    for (k = 1; k <= n; k++) {
      split(words[k], pair, "=")
      if (!(pair[1] in option)) order[++names] = pair[1]
      option[pair[1]] = pair[2]
    }
    for (k = 1; k <= names; k++) merged = merged " " order[k] "=" option[order[k]]

    # corner, supplies and instance from the worker deck
    vdd = 0
    while ((getline line < deck) > 0) {
      if (line ~ /^\* section .* of /) { split(line, f, " "); lib = ".lib " f[5] " " f[3] }
      else if (line ~ /^\.temp /) temp = line
      else if (line ~ /^v_[a-z0-9_]+ +[a-z0-9_]+ +0 +dc /) {
        split(line, f, " "); supplies = supplies line "\n"; if (f[5] + 0 > vdd) vdd = f[5] + 0
      }
      else if (line ~ /^v_[a-z0-9_]+ +[a-z0-9_]+ +0 +pwl /) { split(line, f, " "); inputs[++count] = f[2] }
      else if (line ~ /^xdut /) instance = line
    }
    if (lib == "" || temp == "" || instance == "" || vdd <= 0) { print "time_nand4: cannot read " deck > "/dev/stderr"; exit 1 }
  }

  {
    related = tolower($1); pin = tolower($2); sense = $3; side = $4; out = $5
    slew = $6; load = $7; delay = $8; transition = $9
    opposite = (out == "rise") ? "fall" : "rise"
    if (sense == "negative_unate") edge = opposite
    else if (sense == "positive_unate") edge = out
    else { print "time_nand4: " sense " arc from " $1 " has no single input edge" > "/dev/stderr"; exit 1 }
    point++

    # input ramp from rail to rail, the slew between its slew thresholds
    start = 50e-12
    full = slew * derate / ((upper[edge] - lower[edge]) / 100)
    from = (edge == "rise") ? 0 : vdd; to = vdd - from
    pct = in_pct[edge]
    input_s = start + full * ((edge == "rise") ? pct : 100 - pct) / 100
    stop = input_s + delay + 3 * transition
    if (stop < start + full) stop = start + full
    faster = (full < transition) ? full : transition
    step = faster / 40; if (step > 20e-12) step = 20e-12

    # side pins held at their levels
    delete level
    n = split(side, terms, "&")
    for (k = 1; k <= n; k++) {
      name = tolower(terms[k])
      if (name ~ /^!/) level[substr(name, 2)] = 0; else level[name] = vdd
    }
    sources = sprintf("v_%-8s %-8s 0  pwl 0 %s %.6e %s %.6e %s\n", related, related, from, start, from, start + full, to)
    for (k = 1; k <= count; k++) {
      name = inputs[k]
      if (name == related) continue
      if (!(name in level)) { print "time_nand4: side state " side " does not hold " name > "/dev/stderr"; exit 1 }
      sources = sources sprintf("v_%-8s %-8s 0  dc %s\n", name, name, level[name])
    }

    lo = vdd * lower[out] / 100; hi = vdd * upper[out] / 100
    first = (out == "rise") ? lo : hi; last = (out == "rise") ? hi : lo
    file = sprintf("%s/p%04d.sp", folder, point)
    printf "%s to %s %s, %s, %.4f ns and %.5f pF\n", $1, $2, out, side, slew * 1e9, load * 1e12 > file
    printf "%s\n.include %s\n%s\n.options%s\n\n", lib, netlist, temp, merged > file
    printf "%s%s", supplies, sources > file
    printf "c_load_%-6s %-8s 0  %.6e\n%s\n\n", pin, pin, load, instance > file
    printf ".tran 100p %.6e 0 %.6e\n", stop, step > file
    printf ".measure tran input_s when v(%s)=%.6g %s=1\n", related, vdd * pct / 100, edge > file
    printf ".measure tran output_s when v(%s)=%.6g %s=1\n", pin, vdd * out_pct[out] / 100, out > file
    printf ".measure tran delay_s param=\047output_s-input_s\047\n" > file
    printf ".measure tran transition_s trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1\n", pin, first, out, pin, last, out > file
    printf ".end\n" > file
    close(file)

    sampled = ((point - 1) % stride == 0)
    printf "p%04d\t%d\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n", point, sampled, $1, out, side, slew, load, delay, transition > (folder "/../index.tsv")
  }' "$work/points.tsv"

points=$(wc -l < "$work/index.tsv")
sampled=$(awk -F '\t' '$2 == 1' "$work/index.tsv" | wc -l)
cut -f1,2 "$work/index.tsv" | awk '$2 == 1 { print $1 }' > "$work/sample.txt"

# ---- per-point method --------------------------------------------------------

run_points() {
  local name
  cd "$work/points"
  while read -r name; do
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
  done < "$work/sample.txt"
}

if [ "$stride" -eq 1 ]; then
  echo "per point: all $points points, one ngspice -b each on core $core"
else
  echo "per point: $sampled of $points points (every ${stride}th), one ngspice -b each on core $core"
fi
{ time run_points ; } 2> "$work/points.time"
read -r points_wall points_user points_sys < "$work/points.time"

# ---- agreement ---------------------------------------------------------------

while read -r name; do
  awk -v name="$name" '
    $1 == "delay_s" && $2 == "=" { delay = $3 }
    $1 == "transition_s" && $2 == "=" { transition = $3 }
    END { printf "%s\t%s\t%s\n", name, (delay == "" ? "-" : delay), (transition == "" ? "-" : transition) }' \
    "$work/points/$name.log"
done < "$work/sample.txt" > "$work/measured.tsv"

agreement=$(awk -F '\t' '
  NR == FNR { delay[$1] = $2; transition[$1] = $3; next }
  $2 == 1 {
    if (delay[$1] == "-" || transition[$1] == "-") { missing++; next }
    d = delay[$1] - $8; if (d < 0) d = -d
    s = transition[$1] - $9; if (s < 0) s = -s
    if (d > worst_delay) { worst_delay = d; delay_at = sprintf("%s %s to Y %s at %.4f ns and %.5f pF (%.2f %%)", $1, $3, $4, $6 * 1e9, $7 * 1e12, 100 * d / $8) }
    if (s > worst_slew) { worst_slew = s; slew_at = sprintf("%s %s to Y %s at %.4f ns and %.5f pF (%.2f %%)", $1, $3, $4, $6 * 1e9, $7 * 1e12, 100 * s / $9) }
    if (100 * d / $8 > worst_delay_pct) worst_delay_pct = 100 * d / $8
  }
  END {
    printf "largest delay difference      %.3f ps, %s\n", worst_delay * 1e12, delay_at
    printf "largest transition difference %.3f ps, %s\n", worst_slew * 1e12, slew_at
    printf "largest relative delay difference %.2f %%\n", worst_delay_pct
    if (missing) printf "points without a measure       %d\n", missing
  }' "$work/measured.tsv" "$work/index.tsv")

# ---- table -------------------------------------------------------------------

commit=$(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo unknown)
{
  echo "run: $(date -u '+%Y-%m-%d %H:%M UTC'), commit $commit, $(ngspice -v 2>/dev/null | sed -n 's/.*\(ngspice-[0-9.]*\).*/\1/p' | head -1), core $core"
  echo "cell: $(jq -r '.cell' "$timing") at $corner, $points table points in $(jq '[.arcs[].tables[] | select(.name | startswith("cell_"))] | length' "$timing") delay tables"
  if [ "$stride" -gt 1 ]; then
    echo "per point: every ${stride}th point timed ($sampled of $points), wall and CPU scaled by $points/$sampled"
  fi
  echo
  awk -v points="$points" -v sampled="$sampled" -v transients="$transients" \
      -v ww="$worker_wall" -v wc="$worker_cpu" -v pw="$points_wall" -v pu="$points_user" -v ps="$points_sys" '
    BEGIN {
      scale = points / sampled
      pw = pw * scale; pc = (pu + ps) * scale
      format = "%-22s %-24s %9s %9s %13s %7s\n"
      printf format, "method", "points or transients", "wall s", "CPU s", "s per point", "ratio"
      printf format, "foldleak time", transients " transients", sprintf("%.1f", ww), sprintf("%.1f", wc), sprintf("%.4f", ww / points), "1.0"
      printf format, "ngspice -b per point", points " points", sprintf("%.1f", pw), sprintf("%.1f", pc), sprintf("%.4f", pw / points), sprintf("%.2f", pw / ww)
      printf "\nratio of CPU time %.2f, target 20\n", pc / wc
    }'
  # ngspice logs its own analysis time, and the rest of a run is start and load
  awk -v wall="$points_wall" -v ww="$worker_wall" -v transients="$transients" -v sampled="$sampled" '
    $1 == "Total" && $2 == "analysis" { analysis += $NF }
    END {
      printf "ngspice -b analysis         %.4f s a point (op and tran, from its logs)\n", analysis / sampled
      printf "ngspice -b start and load   %.4f s a point (wall less analysis)\n", (wall - analysis) / sampled
      printf "foldleak time               %.4f s a transient\n", ww / transients
    }' $(sed "s|^|$work/points/|; s|\$|.log|" "$work/sample.txt")
  echo "$agreement"
} | tee "$work/summary.txt"
