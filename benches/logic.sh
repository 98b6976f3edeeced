#!/usr/bin/env bash
# ============================================================================
# logic.sh : logic bench around the model, then the Icarus reset test
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

log=$(mktemp)
trap 'rm -f "$log"' EXIT

# logic bench (Verilator): its figure lines pass through as they are
make -s -C model logic | tee "$log"
grep -qE '^failures = [0-9]+$' "$log" || { echo "logic.sh: no failures line" >&2; exit 1; }
grep -qE '^cases = [0-9]+$' "$log" || { echo "logic.sh: no cases line" >&2; exit 1; }

# reset test (Icarus): a count of unknown outputs is a figure, so a nonzero count does not
# stop the bench here; a run without the line does
make -s -C rtl reset-test >"$log" 2>&1 || true
grep -E '^unknown_(outputs|state) = [0-9]+$' "$log" || { cat "$log" >&2; echo "logic.sh: the reset test printed no count" >&2; exit 1; }
