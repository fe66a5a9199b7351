#!/bin/bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="$(mktemp -d)"
trap 'rm -rf "$build"' EXIT

iverilog -g2012 -Wall -o "$build/kamfe_sequencer_tb.vvp" \
  "$root/rtl/kamfe_sequencer.sv" "$here/kamfe_sequencer_tb.sv"
output="$(vvp -n "$build/kamfe_sequencer_tb.vvp")"
echo "$output"

closing="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' <<<"$output" | tail -n 1 || true)"
if [[ -z "$closing" ]]; then
  echo "closing line missing" >&2
  exit 1
fi
failed="$(sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/' <<<"$closing")"
[[ "$failed" -eq 0 ]]
