#!/usr/bin/env python3
# ============================================================================
# run.py : known-answer tests of the measurement scripts
# ============================================================================
"""Runs every case from the project's root and exits non-zero on a failure."""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602177e-19


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def two_pole_margin(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain/((1+jf/p1)(1+jf/p2))."""
    low, high = pole1, 1e3 * pole2
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / pole1)) - math.degrees(math.atan(low / pole2))
    return low, margin


def best_fit_inl(charges, amplitudes):
    """Worst residual of the least-squares line, in % of the last amplitude."""
    count = len(charges)
    mean_q = sum(charges) / count
    mean_a = sum(amplitudes) / count
    slope = (sum((q - mean_q) * (a - mean_a) for q, a in zip(charges, amplitudes))
             / sum((q - mean_q) ** 2 for q in charges))
    intercept = mean_a - slope * mean_q
    worst = max(abs(a - intercept - slope * q) for q, a in zip(charges, amplitudes))
    return slope * 1e3, worst / amplitudes[-1] * 100


KTC_E = math.sqrt(BOLTZMANN * 300.0 * 10e-12) / ELECTRON
KTC_UV = math.sqrt(BOLTZMANN * 300.0 / 10e-12) * 1e6
STEP_UV_PER_E = ELECTRON / 10e-12 * 1e6

# loop of the Tian cases once rout and rload share the output: 100 x 1m x 5k
TIAN_HZ, TIAN_DEG = two_pole_margin(500.0, 1e3, 2e6)

CHARGES = [0.25, 1.5, 3, 4.5, 6]
HIGH_GAIN, HIGH_INL = best_fit_inl(CHARGES, [0.030, 0.161, 0.305, 0.453, 0.605])
LOW_GAIN, LOW_INL = best_fit_inl(CHARGES, [0.030, 0.157, 0.305, 0.449, 0.605])

# ----------------------------------------------------------------------------
# cases
# ----------------------------------------------------------------------------
# Each expected figure is (value, relative tolerance) or (value, None, absolute
# tolerance). A case with "fail" must print none of the listed figures, or
# end with an error.
CASES_TABLE = [
    ("enc_ktc", "deck", {"enc_e": (KTC_E, 0.01), "output_noise_uv": (KTC_UV, 0.01),
                         "gain_uv_per_e": (STEP_UV_PER_E, 0.01)}),
    ("enc_no_charge", "deck", {"fail": ["enc_e", "output_noise_uv", "gain_uv_per_e"]}),
    ("inl_high_first", "deck", {"inl_pct": (HIGH_INL, 0.01), "gain_mv_per_fc": (HIGH_GAIN, 0.002)}),
    ("inl_low_late", "deck", {"inl_pct": (LOW_INL, 0.01), "gain_mv_per_fc": (LOW_GAIN, 0.002)}),
    ("inl_missing", "deck", {"fail": ["inl_pct", "gain_mv_per_fc"]}),
    ("tian_driven", "deck", {"pm_deg": (TIAN_DEG, None, 0.5), "ugf_hz": (TIAN_HZ, 0.01),
                             "a0": (500.0, 0.002)}),
    ("tian_driver", "deck", {"pm_deg": (TIAN_DEG, None, 0.5), "ugf_hz": (TIAN_HZ, 0.01),
                             "a0": (500.0, 0.002)}),
    ("tian_no_crossing", "deck", {"fail": ["pm_deg", "ugf_hz"]}),
    ("worst_first", "deck", {"least": (45.5, None, 1e-6), "most": (61.25, None, 1e-6)}),
    ("worst_last", "deck", {"least": (45.5, None, 1e-6), "most": (61.25, None, 1e-6)}),
    ("code_a5_1d", "deck", {"code_first": (0xA5, None, 0), "code_second": (0x1D, None, 0),
                            "latency_first_us": (2.001, None, 1e-3),
                            "latency_second_us": (2.501, None, 1e-3)}),
    ("code_no_valid", "deck", {"fail": ["code_first", "code_second"]}),
    ("code_missing_bit", "deck", {"fail": ["code_first", "code_second"]}),
    ("settle_late_low", "deck", {"end_v": (1.0, None, 1e-6), "settle_ms": (5.5, None, 0.002)}),
    ("settle_late_high", "deck", {"end_v": (2.0, None, 1e-6), "settle_ms": (3.75, None, 0.002)}),
    ("settle_no_wave", "deck", {"fail": ["end_v", "settle_ms"]}),
    ("power_known", "power", {"control_mw": (0.145, None, 1e-4), "total_mw": (1.645, None, 1e-4),
                              "analog_mw": (1.5, None, 1e-4)}),
    ("power_missing", "power", {"fail": ["total_mw", "control_mw"]}),
    ("power_busy", "power", {"fail": ["total_mw", "control_mw"]}),
    ("spread_known", "spread", {"samples": (3, None, 0), "pedestal_mean": (10.0, None, 1e-4),
                                "pedestal_sigma": (2.0, None, 1e-4), "gain_mean": (36.0, None, 1e-4),
                                "gain_sigma_pct": (100 / 36, None, 1e-3), "empty_forced": (0, None, 0)}),
    ("spread_empty", "spread", {"samples": (3, None, 0), "empty_forced": (1, None, 0),
                                "pedestal_mean": (10.0, None, 1e-4),
                                "pedestal_sigma": (math.sqrt(2), None, 1e-4)}),
    ("spread_missing", "spread", {"fail": ["gain_sigma_pct", "pedestal_sigma"]}),
    ("merge_known", "merge", {"X0_w_um": (3600.0, None, 1e-6), "X0_ng": (72, None, 0),
                              "X0_ad_um2": (684.0, None, 1e-6), "X0_ps_um": (3627.36, None, 1e-6),
                              "X1_w_um": (10.0, None, 1e-6), "X1_ng": (1, None, 0),
                              "X2_w_um": (5.65, None, 1e-6), "C0_ff": (3.5, None, 1e-6)}),
    ("merge_garbled", "merge", {"fail": ["X0_w_um"]}),
    ("merge_missing", "merge", {"fail": ["X0_w_um"]}),
    ("reach_strip", "reach", {"lu_a_far_parts": (0, None, 0), "lu_b_far_parts": (0, None, 0),
                              "exit_code": (0, None, 0)}),
    ("reach_far", "reach", {"lu_a_far_parts": (1, None, 0), "lu_a_far_um2": (40.0, None, 1e-3),
                            "lu_b_far_parts": (1, None, 0), "lu_b_far_um2": (110.0, None, 1e-3),
                            "exit_code": (1, None, 0)}),
    ("reach_no_well", "reach", {"fail": ["lu_a_far_parts", "lu_b_far_parts"]}),
]


# ----------------------------------------------------------------------------
# running
# ----------------------------------------------------------------------------
def merged_figures(path):
    """w, ng and junction figures of each device in a merged netlist."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    figures = {}
    for line in open(path):
        fields = line.split()
        if not fields or fields[0][0] not in "XC":
            continue
        if fields[0][0] == "C":
            value = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", fields[3])
            figures[fields[0] + "_ff"] = float(value.group(1)) * scale[value.group(2)] * 1e15
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        for key, unit, factor in (("w", "um", 1e6), ("ad", "um2", 1e12), ("ps", "um", 1e6)):
            if key in params:
                value = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", params[key])
                figures[f"{fields[0]}_{key}_{unit}"] = (float(value.group(1)) * scale[value.group(2)]
                                                        * factor)
        if "sg13_hv_" in line:
            figures[fields[0] + "_ng"] = float(params.get("ng", 1))
    return figures


def printed_figures(text):
    """The 'name = number' lines of a script's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def rects_to_gds(source, gds):
    """Writes the rectangles of a case (layer/datatype x1 y1 x2 y2 in um) as cell top."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for line in open(source):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        layer, datatype = (int(part) for part in fields[0].split("/"))
        x1, y1, x2, y2 = (float(value) for value in fields[1:5])
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(gds)


def run_case(name, kind):
    if kind == "reach":
        # the script exits 1 for a part out of reach, which is a figure here,
        # and 2 for an input that it refuses
        gds = os.path.join(ROOT, "build", "tests", name + ".gds")
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        rects_to_gds(os.path.join(ROOT, CASES, name + ".rects"), gds)
        command = [sys.executable, os.path.join("scripts", "tie_reach.py"), gds, "top"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode not in (0, 1):
            return result.returncode, {}
        return 0, dict(printed_figures(result.stdout), exit_code=float(result.returncode))
    if kind == "merge":
        out = os.path.join("build", "tests", name + ".spice")
        os.makedirs(os.path.join(ROOT, "build", "tests"), exist_ok=True)
        if os.path.exists(os.path.join(ROOT, out)):
            os.remove(os.path.join(ROOT, out))
        command = [sys.executable, os.path.join("scripts", "merge_fingers.py"),
                   os.path.join(CASES, name + ".spice"), out]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            return result.returncode, {}
        return 0, merged_figures(os.path.join(ROOT, out))
    if kind == "deck":
        command = ["ngspice", "-b", os.path.join(CASES, name + ".sp")]
    else:
        script = {"power": "power_sum.py", "spread": "spread_table.py"}[kind]
        command = [sys.executable, os.path.join("scripts", script), os.path.join(CASES, name)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, printed_figures(result.stdout)


def judge(expected, code, figures):
    if "fail" in expected:
        present = [name for name in expected["fail"] if name in figures]
        if code != 0 or not present:
            return True, "refused as it must"
        return False, "gave " + ", ".join(f"{name} = {figures[name]:g}" for name in present)
    notes = []
    passed = code == 0
    if code != 0:
        notes.append(f"exit {code}")
    for name, limit in expected.items():
        value, relative = limit[0], limit[1]
        allowed = abs(value) * relative if relative is not None else limit[2]
        if name not in figures:
            passed = False
            notes.append(f"{name} missing")
            continue
        good = abs(figures[name] - value) <= allowed
        passed = passed and good
        notes.append(f"{name} = {figures[name]:g} (expected {value:g} +- {allowed:.3g})"
                     + ("" if good else " WRONG"))
    return passed, "; ".join(notes)


def main():
    failures = 0
    for name, kind, expected in CASES_TABLE:
        code, figures = run_case(name, kind)
        passed, note = judge(expected, code, figures)
        failures += not passed
        print(f"{'PASS' if passed else 'FAIL'}  {name:18s} {note}")
    print(f"{len(CASES_TABLE) - failures} of {len(CASES_TABLE)} cases passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
