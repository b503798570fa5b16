#!/usr/bin/env bash
set -euo pipefail
root=$PWD
cd "${SIGNOFF_DIR:-$root/build/logic}"

# a bench that stops early prints no figure, so each figure line is checked for
status=0
for bench in logic_tb:failures logic_reset_tb:unknown_outputs; do
  name=${bench%%:*}
  figure=${bench#*:}
  rm -f "$name.vvp" "$name.log"
  iverilog -g2012 -o "$name.vvp" "$root/benches/$name.sv" "$root/rtl/mode_decoder.sv"
  vvp -n "$name.vvp" > "$name.log"
  cat "$name.log"
  grep -q "^$figure = [0-9]*$" "$name.log" || { echo "$name printed no $figure"; status=1; }
done
exit $status
