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

[ $status -eq 0 ] || { echo "power.sh: a run failed, see $dir" >&2; exit 1; }

# figures of both runs, summed into the channel's power
python3 "$root/scripts/power_sum.py" "$PWD"
