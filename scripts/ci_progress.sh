#!/usr/bin/env bash
# Print how far the sign-off's simulations got: for each bench, the runs started, the runs whose log
# reached ngspice's closing note, and the minutes since each other run started. A run that failed
# has no closing note either, so it is listed among the open ones. .ci/run calls this when it stops
# at its time limit.
set -u
spec=${1:-build/signoff/modulator/spec}
if [ ! -d "$spec" ]; then
  echo "ci_progress: no folder $spec, so no simulation had started"
  exit 0
fi
now=$(date +%s)
for bench in "$spec"/*/; do
  name=$(basename "$bench")
  started=0
  ended=0
  open=""
  for run in "$bench"*/; do
    [ -f "$run/run.sp" ] || continue
    started=$((started + 1))
    if grep -q "Simulation executed" "$run/run.log" 2>/dev/null; then
      ended=$((ended + 1))
    else
      open="$open $(basename "$run") $(( (now - $(stat -c %Y "$run/run.sp")) / 60 )) min,"
    fi
  done
  echo "ci_progress: $name: $started runs started, $ended ended${open:+; open:${open%,}}"
done
