#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?is not set}"
work=build/flow
res=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base
kit=$FLOW_HOME/platforms/ihp-sg13g2

# remove the last run and its reports
rm -rf $work/{results,logs,reports,objects}/ihp-sg13g2/seq
rm -f $work/drc.lyrdb $work/drc.log $work/slack.log $work/flow.log
mkdir -p $work

# a report value that is not a whole number stops the run
count() {
  [[ "$2" =~ ^[0-9]+$ ]] || { echo "flow: $1 is '$2', not a count" >&2; exit 1; }
}

# run the flow on 3 threads
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$work NUM_CORES=3 \
  > $work/flow.log 2>&1 || { tail -40 $work/flow.log >&2; exit 1; }

# check the GDS with the kit's minimal deck
klayout -b -zz -rd in_gds=$res/6_final.gds -rd report_file=$work/drc.lyrdb \
  -rd threads=1 -rd densityRules=false -r $kit/drc/sg13g2_minimal.lydrc > $work/drc.log 2>&1 \
  || { tail -20 $work/drc.log >&2; exit 1; }
[ -s $work/drc.lyrdb ] || { echo "flow: KLayout wrote no report" >&2; exit 1; }
route=$(jq -e '.detailedroute__route__drc_errors' $logs/5_2_route.json) \
  || { echo "flow: no routing DRC count in $logs/5_2_route.json" >&2; exit 1; }
count "the routing DRC count" "$route"
drc=$(grep -c '<item>' $work/drc.lyrdb || true)
count "the KLayout DRC count" "$drc"

# time each corner from the routed layout
KIT=$kit RES=$res openroad -no_init -exit flow/slack.tcl > $work/slack.log 2>&1 \
  || { tail -20 $work/slack.log >&2; exit 1; }
slack=$(grep -E '^slack_(slow|fast)_ns = -?[0-9.]+$' $work/slack.log)
[ "$(wc -l <<< "$slack")" = 2 ] || { echo "slack not read" >&2; exit 1; }

# the sequencer's power at each corner, the flow's default activity: an estimate
powers=()
for corner in slow fast; do
  p=$(awk -v c="Corner: $corner" '/report_power/ { r = 1 } r && $0 == c { s = 1 } s && /^Total/ { print $5; exit }' \
    $work/reports/ihp-sg13g2/seq/base/6_finish.rpt)
  [[ "$p" =~ ^[0-9.]+e[-+][0-9]+$ ]] || { echo "flow: no $corner power in 6_finish.rpt ('$p')" >&2; exit 1; }
  powers+=("$p")
done

echo "violations = $((route + drc))"
echo "$slack"
awk -v s="${powers[0]}" -v f="${powers[1]}" \
  'BEGIN { printf "power_slow_uw = %.1f\npower_fast_uw = %.1f\n", s * 1e6, f * 1e6 }'
