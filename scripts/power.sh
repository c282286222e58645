#!/usr/bin/env bash
# ============================================================================
# power.sh : channel power with the control as kit cells
# ============================================================================
# Runs at one corner under signoff: the whole channel with the control in
# d_cosim over a 20 us window, and the synthesised control alone at
# transistor level while waiting and while counting. The control's energy
# per cycle is weighted by the cycles that the channel run spent counting.
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}

# decks with the corner's header, and d_cosim's image by absolute path
sed "s|\$ROOT|$root|g" spice/channel.spice > "$dir/channel.spice"
for deck in power_channel power_control; do
    {
        head -n 1 "bench/$deck.sp"
        echo ".include $header"
        echo ".include $netlist"
        tail -n +2 "bench/$deck.sp" \
            | sed -e "s|@ROOT@/spice/channel.spice|$dir/channel.spice|" \
                  -e "s|@ROOT@|$root|g" -e "s|@VDD@|$vdd|g"
    } > "$dir/$deck.sp"
done

# both runs at once, one thread each
cd "$dir"
ngspice -b power_channel.sp > power_channel.log 2>&1 &
channel_run=$!
ngspice -b power_control.sp > power_control.log 2>&1 &
control_run=$!
status=0
wait $channel_run || status=1
wait $control_run || status=1

figure() {
    local value
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)$/\1/p" "$2" | tail -n 1)
    if [ -z "$value" ]; then
        echo "power.sh: no figure $1 in $dir/$2" >&2
        exit 1
    fi
    echo "$value"
}

analog=$(figure analog_mw power_channel.log)
counting=$(figure counting_cycles power_channel.log)
idle=$(figure idle_cycles power_channel.log)
busy=$(figure busy_at_start power_channel.log)
wait_pj=$(figure e_wait_pj power_control.log)
count_pj=$(figure e_count_pj power_control.log)
waiting_ok=$(figure waiting_ok power_control.log)
counting_ok=$(figure counting_ok power_control.log)
[ $status -eq 0 ] || { echo "power.sh: a run failed, see $dir" >&2; exit 1; }

# the control's states must be the ones the windows claim
python3 - "$analog" "$counting" "$idle" "$busy" "$wait_pj" "$count_pj" "$waiting_ok" "$counting_ok" <<'PY'
import sys
analog, counting, idle, busy, wait_pj, count_pj, waiting_ok, counting_ok = map(float, sys.argv[1:])
if busy > 0.5:
    sys.exit("power.sh: the channel was still busy when the window opened")
if waiting_ok < 0.5 or counting_ok < 0.5:
    sys.exit("power.sh: the control was not waiting or not counting in its windows")
control_mw = (wait_pj * idle + count_pj * counting) * 1e-12 / 20e-6 * 1e3
print(f"analog_mw = {analog:.4f}")
print(f"control_mw = {control_mw:.4f}")
print(f"counting_cycles = {counting:.1f}")
print(f"e_wait_pj = {wait_pj:.4f}")
print(f"e_count_pj = {count_pj:.4f}")
print(f"total_mw = {analog + control_mw:.4f}")
PY
