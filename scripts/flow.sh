#!/usr/bin/env bash
# ============================================================================
# flow.sh : stock OpenROAD flow of the control, routed, with its figures
# ============================================================================
set -euo pipefail

root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=1 route > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; echo "flow.sh: the flow stopped" >&2; exit 1; }

python3 - "$work" <<'PY'
import glob, json, sys
work = sys.argv[1]

def metrics(name):
    found = glob.glob(f"{work}/logs/ihp-sg13g2/*/corners/{name}")
    if len(found) != 1:
        sys.exit(f"flow.sh: expected one {name}, found {found}")
    return json.load(open(found[0]))

def pick(data, key):
    if key not in data:
        sys.exit(f"flow.sh: no {key} in the flow's metrics")
    return float(data[key])

route = metrics("5_2_route.json")
grt = metrics("5_1_grt.json")
setup = [v for k, v in grt.items() if k.endswith("timing__setup__ws")]
hold = [v for k, v in grt.items() if k.endswith("timing__hold__ws")]
if not setup or not hold:
    sys.exit("flow.sh: no setup or hold slack in 5_1_grt.json")
print(f"route_violations = {pick(route, 'detailedroute__route__drc_errors'):.0f}")
print(f"setup_slack_ns = {min(map(float, setup)):.4f}")
print(f"hold_slack_ns = {min(map(float, hold)):.4f}")
PY
