#!/bin/bash
# Self-checking bench of the sequencer and the channel's model in Icarus.
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${SIGNOFF_DIR:-}"
if [[ -z "$build" ]]; then
  build="$(mktemp -d)"
  trap 'rm -rf "$build"' EXIT
fi
build="$(cd "$build" && pwd)"

iverilog -g2012 -Wall -o "$build/kamfe_logic_tb.vvp" \
  "$root/rtl/kamfe_sequencer.sv" "$root/model/kamfe_channel.sv" "$here/kamfe_logic_tb.sv"

# The model reads model/typical.params from the project's root; its noise is off.
cd "$root"
vvp -n "$build/kamfe_logic_tb.vvp" +noise=0 +seed=1 | tee "$build/logic.log"

# Figures
# Exactly one line of each, or the run failed.
for figure in failures checks; do
  lines="$(grep -cE "^$figure = [0-9]+\$" "$build/logic.log" || true)"
  if [[ "$lines" -ne 1 ]]; then
    echo "logic bench: expected one line '$figure = N', found $lines" >&2
    exit 1
  fi
done
