#!/bin/sh
set -eu

work="${SIGNOFF_DIR:-build/logic_bench}"
rtl="rtl/digital.sv rtl/chop_divider.sv rtl/ctrl.sv"
mkdir -p "$work"

for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# compile
iverilog -g2012 -s digital_tb -o "$work/digital_tb.vvp" tb/digital_tb.sv tb/digital_cosim.sv $rtl
iverilog -g2012 -s logic_reset_tb -o "$work/logic_reset_tb.vvp" tb/logic_reset_tb.sv tb/digital_cosim.sv $rtl

# run one program: a clean finish exits 0, its own failure verdict exits 1 after the summary,
# anything else (a crash, a time-out, a runtime error) is no result
run() {
  status=0
  timeout 600 vvp -n "$work/$1.vvp" > "$work/$1.log" 2>&1 || status=$?
  grep -v ' = ' "$work/$1.log" | sed "s/^/$1: /"
  if [ "$status" -eq 0 ] && grep -q '\$finish called' "$work/$1.log"; then return 0; fi
  if [ "$status" -eq 1 ] && grep -q "^FATAL: .*: $1 failed" "$work/$1.log"; then return 0; fi
  echo "error: $1 ended with status $status and no verdict" >&2
  exit 1
}

# one count from a log, printed exactly once
figure() {
  lines=$(grep -c "^$1 = [0-9][0-9]*\$" "$2" || true)
  if [ "$lines" != 1 ]; then
    echo "error: $2 holds $lines lines of $1" >&2
    exit 1
  fi
  sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"
}

run digital_tb
run logic_reset_tb

checks=$(figure checks "$work/digital_tb.log")
short_results=$(figure short_results "$work/digital_tb.log")
step_results=$(figure step_results "$work/digital_tb.log")
bench_failures=$(figure failures "$work/digital_tb.log")
samples=$(figure samples "$work/logic_reset_tb.log")
reset_failures=$(figure reset_failures "$work/logic_reset_tb.log")
unknown_outputs=$(figure unknown_outputs "$work/logic_reset_tb.log")

# a bench that compared nothing has not run
if [ "$checks" -eq 0 ] || [ "$samples" -eq 0 ]; then
  echo "error: $checks checks and $samples reset samples, so no run took place" >&2
  exit 1
fi

echo "checks = $checks"
echo "short_results = $short_results"
echo "step_results = $step_results"
echo "reset_samples = $samples"
echo "reset_failures = $reset_failures"
echo "failures = $((bench_failures + reset_failures))"
echo "unknown_outputs = $unknown_outputs"
