#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")

export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# never start from an earlier run's results
mkdir -p "$out"
rm -rf "$out"/logs "$out"/objects "$out"/reports "$out"/results

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" finish drc \
    > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow: ORFS failed, log in $out/flow.log" >&2
  exit 1
fi

cd "$root"
python3 -m stillpulse.flow "$out"
