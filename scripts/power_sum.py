#!/usr/bin/env python3
# ============================================================================
# power_sum.py : channel power from the two power runs' logs
# ============================================================================
"""Usage: power_sum.py DIR, with power_channel.log and power_control.log in DIR."""
import os
import re
import sys

WINDOW_S = 20e-6

CHANNEL = ("analog_mw", "counting_cycles", "idle_cycles", "busy_at_start")
CONTROL = ("e_wait_pj", "e_count_pj", "waiting_ok", "counting_ok")


def figure(name, path):
    pattern = re.compile(rf"^{name} = ([-+0-9.eE]+)$")
    value = None
    with open(path) as log:
        for line in log:
            match = pattern.match(line.rstrip("\n"))
            if match:
                value = match.group(1)
    if value is None:
        sys.exit(f"power.sh: no figure {name} in {path}")
    try:
        return float(value)
    except ValueError:
        sys.exit(f"power.sh: figure {name} in {path} is not a number")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = sys.argv[1]
    values = {}
    for log, names in (("power_channel.log", CHANNEL), ("power_control.log", CONTROL)):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            sys.exit(f"power.sh: no log {path}")
        for name in names:
            values[name] = figure(name, path)

    # the control's states must be the ones the windows claim
    if values["busy_at_start"] > 0.5:
        sys.exit("power.sh: the channel was still busy when the window opened")
    if values["waiting_ok"] < 0.5 or values["counting_ok"] < 0.5:
        sys.exit("power.sh: the control was not waiting or not counting in its windows")

    # energy per cycle times cycles, over the window
    analog = values["analog_mw"]
    counting = values["counting_cycles"]
    control_mw = (values["e_wait_pj"] * values["idle_cycles"]
                  + values["e_count_pj"] * counting) * 1e-12 / WINDOW_S * 1e3
    print(f"analog_mw = {analog:.4f}")
    print(f"control_mw = {control_mw:.4f}")
    print(f"counting_cycles = {counting:.1f}")
    print(f"e_wait_pj = {values['e_wait_pj']:.4f}")
    print(f"e_count_pj = {values['e_count_pj']:.4f}")
    print(f"total_mw = {analog + control_mw:.4f}")


if __name__ == "__main__":
    main()
