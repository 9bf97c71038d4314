#!/usr/bin/env bash
# sim_progress: while a `signoff sim` whose runs live under OUT/spec is running (process PID), print
# every INTERVAL seconds which of its runs (bench/corner) have a simulator working in them, and the
# runs that finished since the last line (their folder has no simulator any more). signoff prints
# figures only when every bench is done, so this is make sim's only sign of life.
#   benches/sim_progress.sh PID OUT [INTERVAL]
set -u
pid=$1 out=$(readlink -f "$2") every=${3:-60}
declare -A seen=()
running() {
  for p in /proc/[0-9]*; do
    c=$(readlink "$p/cwd" 2>/dev/null) || continue
    case "$c" in "$out"/spec/*) r=${c#"$out"/spec/}; echo "${r%%/*}/$(cut -d/ -f2 <<<"$r")";; esac
  done | sort -u
}
start=$(date +%s)
while kill -0 "$pid" 2>/dev/null; do
  sleep "$every"
  kill -0 "$pid" 2>/dev/null || break
  now=$(running | tr '\n' ' ')
  done_=""
  for r in "${!seen[@]}"; do [[ " $now " == *" $r "* ]] || { done_+="$r "; unset "seen[$r]"; }; done
  for r in $now; do seen[$r]=1; done
  printf 'make sim: %4d s: running %s%s\n' $(( $(date +%s) - start )) "${now:-(between runs)}" \
    "${done_:+; finished $done_}"
done
