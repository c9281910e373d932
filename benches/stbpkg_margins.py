#!/usr/bin/env python3
"""Loop margins with the package between the die and the output capacitor."""
import os
import sys

import numpy as np

from stb_margins import case_text, least_below_crossover, margins, read_case

# on-die capacitance 0, 200 pF, 2 nF, each at two loads and two ESR values
CASES = 12
FMAX = 100e6
# a bond resonance with the on-die capacitance has a Q near 17 at esr_lo, about 0.03 decade wide
MIN_POINTS_PER_DECADE = 100


def check_sweep(freq):
    """The sweep must reach 100 MHz and be dense enough from 1 MHz up to find a resonant crossing."""
    if freq[-1] < FMAX * (1 - 1e-6):
        raise ValueError(f"sweep ends at {freq[-1]:.4g} Hz, below {FMAX:.4g} Hz")
    top = freq[freq >= 1e6]
    if top.size < 2:
        raise ValueError("no points above 1 MHz")
    widest = np.max(np.diff(np.log10(top)))
    if widest > 1.0 / MIN_POINTS_PER_DECADE:
        raise ValueError(f"sweep above 1 MHz has a step of {widest:.3g} decade")


def summarise(cases):
    """Figures over (index, load, esr, cdie, result) cases."""
    if not cases:
        raise ValueError("no case")
    worst = min(cases, key=lambda case: case[4]["pm_deg"])
    crossings = [f for case in cases for f in case[4]["crossovers"]]
    gms = [case[4]["gm_db"] for case in cases if case[4]["gm_db"] is not None]
    figures = {
        "pm_deg": worst[4]["pm_deg"],
        "pm_worst_case": worst[0],
        "pm_worst_load_ma": worst[1] * 1e3,
        "pm_worst_esr_mohm": worst[2] * 1e3,
        "pm_worst_cdie_pf": worst[3] * 1e12,
        "crossings_max": max(len(case[4]["crossovers"]) for case in cases),
        "fc_min_khz": min(crossings) / 1e3,
        "fc_max_khz": max(crossings) / 1e3,
    }
    if gms:
        figures["gm_db"] = min(gms)
    figures.update(least_below_crossover([case[4] for case in cases]))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cases = []
    for index in range(CASES):
        try:
            freq, gain, table = read_case(folder, "stbpkg", index)
        except FileNotFoundError as error:
            print(f"stbpkg: case {index} missing: {error}", file=sys.stderr)
            return 1
        check_sweep(freq)
        load, esr, cdie = (float(table[name][0]) for name in ("load", "esr", "ondie"))
        if load <= 0:
            raise ValueError(f"case {index}: load {load} A")
        result = margins(freq, gain)
        cases.append((index, load, esr, cdie, result))
        found = ", ".join(f"{f / 1e3:.4g}" for f in result["crossovers"])
        gm = "none" if result["gm_db"] is None else f"{result['gm_db']:.1f} dB"
        print(f"case {index}: cdie {cdie * 1e12:.4g} pF, load {load * 1e3:.3g} mA, esr {esr * 1e3:.3g} mOhm, "
              f"{case_text(result)}, gm {gm}, crossings at {found} kHz")
    if os.path.exists(os.path.join(folder, f"stbpkg_ti{CASES}.dat")):
        print(f"stbpkg: more than {CASES} cases", file=sys.stderr)
        return 1
    for name, value in summarise(cases).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
