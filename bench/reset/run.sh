#!/bin/bash
# Reset test of the sequencer in Icarus, with the clock stopped.
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${SIGNOFF_DIR:-}"
if [[ -z "$build" ]]; then
  build="$(mktemp -d)"
  trap 'rm -rf "$build"' EXIT
fi

iverilog -g2012 -Wall -o "$build/kamfe_reset_tb.vvp" \
  "$root/rtl/kamfe_sequencer.sv" "$here/kamfe_reset_tb.sv"
vvp -n "$build/kamfe_reset_tb.vvp" | tee "$build/reset.log"

# Figure
# Exactly one line of the figure, or the run failed.
lines="$(grep -cE '^unknown_bits = [0-9]+$' "$build/reset.log" || true)"
if [[ "$lines" -ne 1 ]]; then
  echo "reset test: expected one line 'unknown_bits = N', found $lines" >&2
  exit 1
fi
