#!/usr/bin/env python3
"""Loop gain and margins from the stability bench's two-injection data."""
import glob
import math
import os
import re
import sys

import numpy as np

# nine light cases below iload_lo, twelve over load and ESR, two with the feedback tap on
CASES = 23


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def _crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def _least_below(logf, values, last):
    """Least of values[0..last], with its log frequency refined on a parabola
    through the neighbours when the least point is inside that range."""
    k = int(np.argmin(values[:last + 1]))
    if 0 < k < last:
        a, b, c = np.polyfit(logf[k - 1:k + 2], values[k - 1:k + 2], 2)
        if a > 0:
            at = -b / (2 * a)
            if logf[k - 1] <= at <= logf[k + 1]:
                return float(np.polyval([a, b, c], at)), float(at)
    return float(values[k]), float(logf[k])


def margins(freq, gain, fmin=10.0):
    """Crossovers, least phase margin and least gain margin of a loop gain.

    The loop gain is positive real at low frequency for negative feedback, so the
    phase margin is 180 degrees plus the phase at each unity-gain crossing. The
    same figure is also taken at its least below the first crossing, where a dip
    shows a conditionally stable loop.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.ndim != 1:
        raise ValueError("frequency and gain differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain)) and np.all(gain != 0)):
        raise ValueError("loop gain that is zero or not finite")
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    keep = freq >= fmin
    if keep.sum() < 2:
        raise ValueError("no points above fmin")
    phase = np.degrees(np.unwrap(np.angle(gain)))[keep]
    logf = np.log10(freq[keep])
    mag_db = 20 * np.log10(np.abs(gain[keep]))
    if mag_db[0] <= 0:
        raise ValueError("loop gain below one at the lowest frequency")

    crossovers, phase_margins, first_index = [], [], None
    for i in range(len(logf) - 1):
        if (mag_db[i] > 0) != (mag_db[i + 1] > 0):
            if first_index is None:
                first_index = i
            at = _crossing(logf[i], logf[i + 1], mag_db[i], mag_db[i + 1], 0.0)
            crossovers.append(10 ** at)
            phase_at = phase[i] + (at - logf[i]) * (phase[i + 1] - phase[i]) / (logf[i + 1] - logf[i])
            phase_margins.append(180.0 + phase_at)
    if not crossovers:
        raise ValueError("no unity-gain crossing in the sweep")

    # least phase while the gain is above one, up to the first crossing
    phase_low, phase_low_at = _least_below(logf, 180.0 + phase, first_index)

    # gain margin at each -180 degree crossing above the first unity-gain crossing
    first = math.log10(crossovers[0])
    gain_margins = []
    for i in range(len(logf) - 1):
        if logf[i + 1] <= first:
            continue
        for level in range(-180, -180 - 360 * 4, -360):
            if (phase[i] > level) != (phase[i + 1] > level):
                at = _crossing(logf[i], logf[i + 1], phase[i], phase[i + 1], level)
                mag_at = mag_db[i] + (at - logf[i]) * (mag_db[i + 1] - mag_db[i]) / (logf[i + 1] - logf[i])
                if at > first:
                    gain_margins.append(-mag_at)
    return {
        "crossovers": crossovers,
        "pm_deg": min(phase_margins),
        "gm_db": min(gain_margins) if gain_margins else None,
        "low_db": 20 * math.log10(abs(gain[0])),
        "phase_low_deg": phase_low,
        "phase_low_hz": 10 ** phase_low_at,
    }


def read_case(folder, stem, index):
    """Frequencies, loop gain and the current injection's table of one case."""
    tv = read_table(os.path.join(folder, f"{stem}_tv{index}.dat"))
    ti = read_table(os.path.join(folder, f"{stem}_ti{index}.dat"))
    if not np.array_equal(tv["frequency"], ti["frequency"]):
        raise ValueError(f"case {index}: the two injections have different frequencies")
    return tv["frequency"], loop_gain(tv["tvr"] + 1j * tv["tvi"], ti["tir"] + 1j * ti["tii"]), ti


def load_case(folder, index):
    freq, gain, ti = read_case(folder, "stb", index)
    return (freq, gain, float(ti["load"][0]), float(ti["esr"][0]), float(ti["tap"][0]),
            float(ti["light"][0]))


def case_text(result):
    return (f"pm {result['pm_deg']:.1f} deg, fc {result['crossovers'][0] / 1e3:.3g} kHz, "
            f"phase low {result['phase_low_deg']:.1f} deg at {result['phase_low_hz']:.0f} Hz")


def least_below_crossover(results):
    """Printed figures of the least phase below the first crossing over some cases."""
    least = min(results, key=lambda result: result["phase_low_deg"])
    return {"phase_low_min_deg": least["phase_low_deg"], "phase_low_min_hz": least["phase_low_hz"]}


def summarise(cases, tap_cases=(), light_cases=()):
    """Figures over (load, esr, result) cases from iload_lo up; the cases with the
    feedback tap on and the light cases below iload_lo give margins of their own."""
    if not cases:
        raise ValueError("no loaded case")
    worst = min(cases, key=lambda case: case[2]["pm_deg"])
    crossings = [f for case in cases for f in case[2]["crossovers"]]
    gms = [case[2]["gm_db"] for case in cases if case[2]["gm_db"] is not None]
    figures = {
        "pm_deg": worst[2]["pm_deg"],
        "pm_worst_load_ma": worst[0] * 1e3,
        "pm_worst_esr_mohm": worst[1] * 1e3,
        "fc_min_khz": min(crossings) / 1e3,
        "fc_max_khz": max(crossings) / 1e3,
        "dc_gain_db": min(case[2]["low_db"] for case in cases),
    }
    if gms:
        figures["gm_db"] = min(gms)
    if light_cases:
        lightest = min(light_cases, key=lambda case: case[2]["pm_deg"])
        figures["pm_light_deg"] = lightest[2]["pm_deg"]
        figures["pm_light_worst_load_ma"] = lightest[0] * 1e3
        figures["pm_light_worst_esr_mohm"] = lightest[1] * 1e3
        figures["fc_light_min_khz"] = min(f for case in light_cases for f in case[2]["crossovers"]) / 1e3
        unloaded = [case[2]["pm_deg"] for case in light_cases if case[0] == 0]
        if unloaded:
            figures["pm_noload_deg"] = min(unloaded)
    if tap_cases:
        figures["pm_fbtap_deg"] = min(case[2]["pm_deg"] for case in tap_cases)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = glob.glob(os.path.join(folder, "stb_ti*.dat"))
    indices = sorted(int(re.search(r"stb_ti(\d+)\.dat$", path).group(1)) for path in paths)
    if indices != list(range(CASES)):
        print(f"stb: expected {CASES} cases, found {indices}", file=sys.stderr)
        return 1
    cases, tap_cases, light_cases = [], [], []
    for index in indices:
        freq, gain, load, esr, tap, light = load_case(folder, index)
        for name, flag in (("tap", tap), ("light", light)):
            if flag not in (0.0, 1.0):
                raise ValueError(f"case {index}: {name} column is {flag}, not 0 or 1")
        result = margins(freq, gain)
        if tap == 1.0:
            if load == 0 or light == 1.0:
                raise ValueError(f"case {index}: a feedback-tap case needs a load from iload_lo up")
            tap_cases.append((load, esr, result))
            label = "feedback tap on, "
        elif light == 1.0:
            light_cases.append((load, esr, result))
            label = "light, "
        else:
            cases.append((load, esr, result))
            label = ""
        print(f"case {index}: {label}load {load * 1e3:.3g} mA, esr {esr * 1e3:.3g} mOhm, {case_text(result)}")
    if not tap_cases:
        raise ValueError("no case with the feedback tap on")
    if not light_cases:
        raise ValueError("no light case")
    figures = summarise(cases, tap_cases, light_cases)
    figures.update(least_below_crossover([case[2] for case in cases + light_cases + tap_cases]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
