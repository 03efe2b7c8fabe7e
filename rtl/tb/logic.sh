#!/usr/bin/env bash
set -euo pipefail
mkdir -p build/logic
total=0
for test in ring_counter_tb ring_counter_reset_tb; do
  iverilog -g2012 -o build/logic/$test.vvp rtl/ring_counter.sv rtl/tb/$test.sv
  vvp -n build/logic/$test.vvp > build/logic/$test.log
  failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' build/logic/$test.log)
  if [ -z "$failures" ]; then
    echo "$test printed no failure count" >&2
    exit 1
  fi
  total=$((total + failures))
done
echo "failures = $total"
