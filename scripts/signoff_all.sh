#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# signoff_all.sh : whole sign-off run on each configuration
# ---------------------------------------------------------------------------
set -u
start=$(date +%s)
status=0

# signoff spreads the runs of benches, corners and samples over these cores
cores=${SIGNOFF_CORES:-$(nproc)}

for config in "$@"; do
  echo "=== signoff run $config on $cores cores"
  log=build/signoff_$(basename "$config" .toml).log
  mkdir -p build
  begin=$(date +%s)
  signoff run "$config" -j "$cores" 2>&1 | tee "$log"
  verdict=$(tail -n 1 "$log")
  echo "=== $config took $(( $(date +%s) - begin )) s"
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "sign-off of $config ended in: $verdict"; status=1 ;;
  esac
done

echo "=== signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
echo "=== wall time $(( $(date +%s) - start )) s"
exit $status
