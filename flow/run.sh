# ---------------------------------------------------------------------------
# run.sh   stock OpenROAD flow and sign-off timing of the search
# ---------------------------------------------------------------------------

set -euo pipefail

project=$(pwd)
work=${SIGNOFF_DIR:-$project/build/flow}
mkdir -p "$work"
cd "$work"

# stock flow, routed
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" PROJECT="$project" \
    NUM_CORES=2 OR_SEED=1 > flow.log 2>&1 || { tail -30 flow.log >&2; exit 1; }

results=results/ihp-sg13g2/el_search/base
reports=reports/ihp-sg13g2/el_search/base
test -f "$results/6_final.odb"

# slack at each corner with a 5% derate
openroad -exit -no_init "$project/flow/slack.tcl" > slack.log 2>&1 || { tail -30 slack.log >&2; exit 1; }
grep -E '^(setup_slack_ns|hold_slack_ns) = -?[0-9.]+$' slack.log
antennas=$(sed -n 's/^antenna_violations = \([0-9]*\)$/\1/p' slack.log)
test -n "$antennas" || { echo "no antenna count" >&2; exit 1; }

# detailed-routing violations from the router's report
drc=$reports/5_route_drc.rpt
test -f "$drc" || { echo "no routing report" >&2; exit 1; }
violations=$(grep -c '^violation type' "$drc" || true)
echo "route_violations = $((violations + antennas))"
