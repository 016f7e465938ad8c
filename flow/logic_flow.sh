#!/bin/sh
set -eu

root=$(pwd)
work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
derate_pct=5
platform="${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}/platforms/ihp-sg13g2"

for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# yosys-abc hangs under a long TMPDIR, and SIGNOFF_DIR can be long
scratch=$(mktemp -d /tmp/logic_flow.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
export TMPDIR="$scratch"

# stock flow from source
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_minutes = $(( ($(date +%s) - start + 59) / 60 ))"

results="$work/results/ihp-sg13g2/digital/base"
reports="$work/reports/ihp-sg13g2/digital/base"
logs="$work/logs/ihp-sg13g2/digital/base"
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
    "$logs/5_2_route.log"; do
  [ -s "$file" ] || { echo "error: the flow left no $file" >&2; exit 1; }
done
[ -f "$reports/5_route_drc.rpt" ] || { echo "error: the router left no report" >&2; exit 1; }

# route violations
# the router's report gives three lines a violation and is empty when clean, and its log
# closes with the final count: any other line, or a disagreement, is an error
report="$reports/5_route_drc.rpt"
listed=$(grep -c '^violation type: ' "$report" || true)
unread=$(grep -cv '^violation type: \|^[[:space:]]*srcs: \|^[[:space:]]*bbox = ' "$report" || true)
final=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' \
  "$logs/5_2_route.log" | tail -n 1)
if [ "$unread" != 0 ]; then
  echo "error: $report holds $unread lines that are no part of a violation" >&2
  exit 1
fi
if [ -z "$final" ]; then
  echo "error: $logs/5_2_route.log holds no count of violations" >&2
  exit 1
fi
if [ "$final" != "$listed" ]; then
  echo "error: the router's log counts $final violations and its report lists $listed" >&2
  exit 1
fi

# timing at each corner, one corner a session
sta() {
  FLOW_RESULTS="$results" TIMING_CORNER="$1" TIMING_LIBERTY="$2" DERATE_PCT="$derate_pct" \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$1.log" 2>&1 || {
    tail -n 20 "$work/timing_$1.log"
    echo "error: timing at $1 failed, see $work/timing_$1.log" >&2
    exit 1
  }
}
sta slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
sta fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
sta typical "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# one figure from a log, printed exactly once
figure() {
  lines=$(grep -c "^$1 = -\{0,1\}[0-9][0-9.]*\$" "$2" || true)
  if [ "$lines" != 1 ]; then
    echo "error: $2 holds $lines lines of $1" >&2
    exit 1
  fi
  grep "^$1 = " "$2"
}

echo "route_violations = $final"
echo "derate_pct = $derate_pct"
figure setup_slack_slow_ns "$work/timing_slow.log"
figure hold_slack_slow_ns "$work/timing_slow.log"
figure setup_slack_fast_ns "$work/timing_fast.log"
figure hold_slack_fast_ns "$work/timing_fast.log"
figure power_uw "$work/timing_typical.log"
grep '^power_uw is an estimate' "$work/timing_typical.log"
figure cells "$work/timing_typical.log"
figure flops "$work/timing_typical.log"
figure cell_area_um2 "$work/timing_typical.log"
