#!/usr/bin/env bash
# The controller through the stock ORFS flow, from scratch; prints violations and worst_slack_ns.
set -euo pipefail
cd "$(dirname "$0")/.."
work=$PWD/build/flow
log=$work/flow.log
base=ihp-sg13g2/dowref_tmode/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
rm -rf "$work"
mkdir -p "$work/home"
# abc hangs without a terminal type; tools keep their settings in a home of their own
export HOME=$work/home TERM=xterm TMPDIR=/tmp

fail() { echo "flow: $1 failed, see $log" >&2; exit 1; }

for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  "${orfs[@]}" "$step" >>"$log" 2>&1 || fail "$step"
done

# the kit's deck as signoff runs it on a block: density is the whole chip's, after its fill
echo "flow: klayout drc"
klayout -zz -rd in_gds="$work/results/$base/6_final.gds" -rd densityRules=false \
  -rd report_file="$work/reports/$base/6_drc.lyrdb" \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" >>"$log" 2>&1 || fail "drc"

echo "flow: timing, slow and fast"
"${orfs[@]}" run RUN_SCRIPT="$PWD/flow/sta.tcl" RUN_LOG_NAME_STEM=7_sta >>"$log" 2>&1 || fail "sta"

python3 - "$work/logs/$base" "$work/reports/$base/6_drc.lyrdb" <<'EOF' || fail "reading the reports"
import json, re, sys, xml.etree.ElementTree as ET
logs, lyrdb = sys.argv[1:]
route = json.load(open(f"{logs}/5_2_route.json"))
drt = int(route["detailedroute__route__drc_errors"])
antenna = int(route["detailedroute__antenna__violating__nets"])
db = ET.parse(lyrdb).getroot()
rules = db.find("categories")
if db.tag != "report-database" or rules is None or len(rules) == 0:
    sys.exit("the DRC report has no rules")
markers = len(db.find("items"))
slacks = dict(re.findall(r"^slack_(\w+) = (-?[\d.]+)$", open(f"{logs}/7_sta.log").read(), re.M))
if sorted(slacks) != ["fast_hold", "fast_setup", "slow_hold", "slow_setup"]:
    sys.exit(f"slacks read: {slacks}")
print(f"flow: {drt} routing, {antenna} antenna, {markers} drc; slack {slacks}")
print(f"violations = {drt + antenna + markers}")
print(f"worst_slack_ns = {min(map(float, slacks.values())):.4f}")
EOF
