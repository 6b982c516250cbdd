# ------------------------------------------------------------------------------
# record.sh    ok and FAIL lines of the shell checks
# ------------------------------------------------------------------------------

passed=0
failed=0
missed=0

# A failed case shows the tail of $record_logs/NAME.out where a check keeps one.
record_logs=

record() {
  local name=$1 verdict=$2 detail=$3
  if [ "$verdict" = ok ]; then
    passed=$((passed + 1))
    echo "ok    $name"
  elif [ "$verdict" = miss ]; then
    # a listed miss: it stands on signoff/pending and does not fail the check
    missed=$((missed + 1))
    echo "MISS  $name: $detail"
  else
    failed=$((failed + 1))
    echo "FAIL  $name: $detail"
    if [ -n "$record_logs" ] && [ -f "$record_logs/$name.out" ]; then
      sed 's/^/      /' "$record_logs/$name.out" | tail -8
    fi
  fi
}
