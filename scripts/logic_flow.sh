#!/usr/bin/env bash
# ------------------------------------------------------------------------
# logic_flow.sh   OpenROAD flow of forvel_ctl, slack and routing errors
# ------------------------------------------------------------------------

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
RUN=${1:-${SIGNOFF_DIR:-$ROOT/build/flow}}
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)

STEM=ihp-sg13g2/forvel_ctl/base
LOGS=$RUN/logs/$STEM
REPORTS=$RUN/reports/$STEM
LOG=$RUN/flow.log

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

orfs() {
    make -C "$RUN" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$RUN" \
        NUM_CORES="${NUM_CORES:-2}" "$@" >> "$LOG" 2>&1
}

# ---------------------------------------------------------------- flow
rm -rf "$RUN/logs" "$RUN/objects" "$RUN/reports" "$RUN/results" "$LOG"
if ! orfs finish; then
    tail -n 30 "$LOG" >&2
    fail "the flow failed, see $LOG"
fi

# ---------------------------------------------------------------- timing
slack_log=$LOGS/7_slack.log
orfs run RUN_SCRIPT="$ROOT/flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack \
    || fail "the timing run failed, see $slack_log"
[[ -f $slack_log ]] || fail "no $slack_log"
slack=$(sed -n 's/^forvel worst_slack \(-\?[0-9]\+\.[0-9]\+\)$/\1/p' "$slack_log")
[[ -n $slack ]] || fail "no worst slack in $slack_log"

# ---------------------------------------------------------------- routing
route_log=$LOGS/5_2_route.log
for file in "$route_log" "$REPORTS/5_route_drc.rpt"; do
    [[ -f $file ]] || fail "no $file"
done

drc=$(sed -n 's/.*Number of violations = \([0-9]\+\)\.$/\1/p' "$route_log" | tail -n 1)
[[ -n $drc ]] || fail "no violation count in $route_log"

# The last antenna check of the step is the one on the final wires.
antenna=$(sed -n 's/.*Found \([0-9]\+\) net violations\.$/\1/p' "$route_log" | tail -n 1)
[[ -n $antenna ]] || fail "no antenna count in $route_log"

echo "slack_ns = $slack"
echo "route_violations = $((drc + antenna))"
