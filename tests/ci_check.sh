#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# ci_check.sh    job count and stage times of .ci/run
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
source "$(dirname "$0")/record.sh"

line=$(grep -E '^jobs=' "$root/.ci/run")
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# The job count must not follow OMP_NUM_THREADS, which CI exports for ngspice.
found=$(OMP_NUM_THREADS=1 bash -c "$line; echo \$jobs")
if [ -n "$line" ] && [ "$found" = "$cores" ]; then
  record job_count ok ""
else
  record job_count bad "'${line:-no jobs= line}' gives $found with OMP_NUM_THREADS=1, expected $cores"
fi

# Under taskset the count follows the affinity mask.
if command -v taskset > /dev/null && [ "$cores" -ge 2 ]; then
  found=$(OMP_NUM_THREADS=1 taskset -c 0,1 bash -c "$line; echo \$jobs")
  if [ "$found" = 2 ]; then
    record job_count_taskset ok ""
  else
    record job_count_taskset bad "'$line' gives $found under taskset -c 0,1, expected 2"
  fi
fi

# every stage line gives wall and CPU time
if grep -q "s wall %6d s CPU" "$root/.ci/run" && grep -q "s wall, .* s CPU" "$root/Makefile"; then
  record stage_times ok ""
else
  record stage_times bad "a stage line of .ci/run or the Makefile's test loop lacks its wall or CPU time"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
