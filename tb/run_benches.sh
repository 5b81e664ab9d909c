#!/usr/bin/env bash
# Icarus logic testbenches
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
build=${BUILD:-$root/build/tb}
mkdir -p "$build"

failures=0
unknown=-1

# Compile and run each testbench
for bench in tb_deemph tb_zcal_fsm tb_prbs7 tb_ctrl tb_ctrl_reset tb_rx_zcal; do
  echo "run_benches: $bench"
  if ! iverilog -g2012 -o "$build/$bench.vvp" "$root/tb/$bench.sv" "$root"/rtl/*.sv; then
    echo "run_benches: $bench does not compile"
    failures=$((failures + 1))
    continue
  fi
  vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/$bench.log" | tail -1)
  if [ -z "$summary" ]; then
    echo "run_benches: $bench ended without a summary"
    failures=$((failures + 1))
    continue
  fi
  echo "run_benches: $bench $summary"
  failures=$((failures + $(echo "$summary" | sed -E 's/.* ([0-9]+) failed/\1/')))

  # Take the reset figure from the reset testbench
  if [ "$bench" = tb_ctrl_reset ]; then
    unknown=$(sed -n -E 's/^unknown_outputs = ([0-9]+)$/\1/p' "$build/$bench.log")
    unknown=${unknown:--1}
  fi
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
[ "$failures" -eq 0 ] && [ "$unknown" -eq 0 ]
