#!/usr/bin/env bash
# Run pw_seq through the kit's stock ORFS flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Start from nothing, because ORFS keeps any stage whose files are newer than its inputs
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run every stage to the final report; the GDS merge is left out.
echo "flow: pw_seq into $work"
start=$(date +%s)
make -C "${FLOW_HOME:-/opt/orfs/flow}" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  "$work/logs/ihp-sg13g2/pw_seq/base/6_report.log" > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log"
  echo "flow: failed, see $work/flow.log"
  exit 1
}
echo "flow: done in $(( $(date +%s) - start )) s"
