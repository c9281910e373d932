import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stb_margins  # noqa: E402
import stbpkg_margins  # noqa: E402


FREQ = np.logspace(-3, 8, 221)


def two_pole(a0, p1, p2):
    s = 2j * np.pi * FREQ
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def injections(gm, yo, yf):
    """Return ratios of a one-node loop: drive admittance yo, feedback admittance yf."""
    return (yf + gm) / yo, (yo + gm) / yf


def test_combination_gives_loaded_loop_gain():
    s = 2j * np.pi * FREQ
    gm, yo, yf = 2e-3, 1e-6 + s * 1e-9, 5e-6 + s * 2e-12
    tv, ti = injections(gm, yo, yf)
    expected = gm / (yo + yf)
    assert np.allclose(stb_margins.loop_gain(tv, ti), expected, rtol=1e-9)
    assert np.allclose(stb_margins.loop_gain(ti, tv), expected, rtol=1e-9)


def test_sign_of_voltage_ratio_matters():
    gm, yo, yf = 2e-3, 1e-6, 5e-6
    tv, ti = injections(gm, yo, yf)
    assert stb_margins.loop_gain(tv, ti).real > 0
    assert not np.isclose(stb_margins.loop_gain(-tv, ti), stb_margins.loop_gain(tv, ti))


def test_single_pole_margin_and_crossover():
    result = stb_margins.margins(FREQ, two_pole(1000, 100, 1e12))
    assert result["pm_deg"] == pytest.approx(90, abs=0.5)
    assert result["crossovers"][0] == pytest.approx(1e5, rel=0.02)
    assert result["low_db"] == pytest.approx(60, abs=0.01)
    assert result["gm_db"] is None


def test_two_pole_margin_matches_analysis():
    p2 = 1e5
    result = stb_margins.margins(FREQ, two_pole(1000, 100, p2))
    fc = result["crossovers"][0]
    expected = 180 - math.degrees(math.atan(fc / 100)) - math.degrees(math.atan(fc / p2))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert 45 < result["pm_deg"] < 60


def test_gain_margin_of_three_poles():
    s = 2j * np.pi * FREQ
    gain = 4 / (1 + s / (2 * np.pi * 1e3)) ** 3
    result = stb_margins.margins(FREQ, gain)
    # phase is -180 where each pole gives 60 degrees, at sqrt(3) kHz; there |T| = 4/8
    assert result["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert result["pm_deg"] > 0


def test_summary_takes_the_least_margin_in_either_order():
    good = {"crossovers": [2e5], "pm_deg": 70.0, "gm_db": 20.0, "low_db": 60.0}
    bad = {"crossovers": [1e4], "pm_deg": 52.0, "gm_db": 15.0, "low_db": 66.0}
    noload = {"crossovers": [1e3], "pm_deg": 55.0, "gm_db": None, "low_db": 80.0}
    light = {"crossovers": [3e3], "pm_deg": 51.0, "gm_db": None, "low_db": 80.0}
    for cases in ([(1e-3, 0.01, good), (5e-2, 0.2, bad)], [(5e-2, 0.2, bad), (1e-3, 0.01, good)]):
        for lights in ([(0.0, 0.01, noload), (1e-4, 0.2, light)], [(1e-4, 0.2, light), (0.0, 0.01, noload)]):
            figures = stb_margins.summarise(cases, light_cases=lights)
            assert figures["pm_deg"] == 52.0
            assert figures["pm_worst_load_ma"] == pytest.approx(50)
            assert figures["gm_db"] == 15.0
            assert figures["fc_min_khz"] == pytest.approx(10)
            assert figures["fc_max_khz"] == pytest.approx(200)
            assert figures["dc_gain_db"] == 60.0
            assert figures["pm_light_deg"] == 51.0
            assert figures["pm_light_worst_load_ma"] == pytest.approx(0.1)
            assert figures["pm_light_worst_esr_mohm"] == pytest.approx(200)
            assert figures["fc_light_min_khz"] == pytest.approx(1)
            assert figures["pm_noload_deg"] == 55.0


def test_loop_below_one_fails():
    with pytest.raises(ValueError):
        stb_margins.margins(FREQ, two_pole(0.5, 100, 1e6))


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def test_missing_case_file_fails(tmp_path):
    write(tmp_path / "stb_tv0.dat", " frequency tvr tvi\n 1 2 3\n 2 2 3\n")
    with pytest.raises(FileNotFoundError):
        stb_margins.load_case(str(tmp_path), 0)


def test_garbled_table_fails(tmp_path):
    write(tmp_path / "stb_tv0.dat", " frequency tvr tvi\n 1 2 3\n 2 x 3\n")
    with pytest.raises(ValueError):
        stb_margins.read_table(str(tmp_path / "stb_tv0.dat"))
    write(tmp_path / "stb_tv1.dat", " frequency tvr tvi\n 1 2 3\n 2 3\n")
    with pytest.raises(ValueError):
        stb_margins.read_table(str(tmp_path / "stb_tv1.dat"))
    write(tmp_path / "stb_tv2.dat", " frequency tvr tvi\n 1 2 nan\n 2 3 4\n")
    with pytest.raises(ValueError):
        stb_margins.read_table(str(tmp_path / "stb_tv2.dat"))


def test_mismatched_frequencies_fail(tmp_path):
    write(tmp_path / "stb_tv0.dat", " frequency tvr tvi\n 1 2 3\n 2 2 3\n")
    write(tmp_path / "stb_ti0.dat", " frequency tir tii load esr tap light\n 1 2 3 1e-3 0.01 0 0\n 3 2 3 1e-3 0.01 0 0\n")
    with pytest.raises(ValueError):
        stb_margins.load_case(str(tmp_path), 0)


def test_main_fails_on_missing_cases(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stb_margins.main() == 1


def write_injections(folder, stem, index, freq, gain, columns):
    """Both injection tables of one case, with the case's values as extra columns."""
    ratio = 2 * gain + 1  # equal return ratios x give a loop gain of (x - 1) / 2
    names = " ".join(columns)
    values = " ".join(str(value) for value in columns.values())
    with open(folder / f"{stem}_tv{index}.dat", "w") as handle:
        handle.write(" frequency tvr tvi\n")
        for f, x in zip(freq, ratio):
            handle.write(f" {f:.10e} {x.real:.10e} {x.imag:.10e}\n")
    with open(folder / f"{stem}_ti{index}.dat", "w") as handle:
        handle.write(f" frequency tir tii {names}\n")
        for f, x in zip(freq, ratio):
            handle.write(f" {f:.10e} {x.real:.10e} {x.imag:.10e} {values}\n")


def write_case(folder, index, gain, load, esr, tap=0, light=0):
    write_injections(folder, "stb", index, FREQ, gain, {"load": load, "esr": esr, "tap": tap, "light": light})


# cases 0 to 8 light, 9 to 20 from iload_lo up, 21 and 22 with the feedback tap on
LIGHT = range(9)
LOADED = range(9, 21)
LIGHT_LOADS = (0.0, 1e-4, 3e-4)


def write_light_cases(folder, gain=None):
    for index in LIGHT:
        load = LIGHT_LOADS[index // 3]
        write_case(folder, index, two_pole(1000, 100, 1e7) if gain is None else gain, load, 0.01, light=1)


def test_main_judges_the_light_cases_apart(tmp_path, monkeypatch, capsys):
    for order in ((1, 4), (4, 1)):
        write_light_cases(tmp_path)
        write_case(tmp_path, order[0], two_pole(1000, 100, 3e4), 0.0 if order[0] < 3 else 1e-4, 0.01, light=1)
        write_case(tmp_path, order[1], two_pole(1000, 100, 1e5), 0.0 if order[1] < 3 else 1e-4, 0.01, light=1)
        for index in LOADED:
            write_case(tmp_path, index, two_pole(1000, 100, 1e6), 1e-3 * index, 0.01)
        write_tap_cases(tmp_path)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert stb_margins.main() == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        # 1000 x 100 Hz against a 30 kHz pole: crossover at 50.8 kHz, margin 30.66 degrees
        assert float(figures["pm_light_deg"]) == pytest.approx(30.66, abs=0.3)
        assert float(figures["pm_light_worst_load_ma"]) == pytest.approx(0.0 if order[0] < 3 else 0.1)
        # the light cases do not enter the specified margin
        assert float(figures["pm_deg"]) > 80
        assert float(figures["pm_fbtap_deg"]) == pytest.approx(TAP_PM, abs=0.3)


def test_main_fails_when_a_light_case_has_no_crossover(tmp_path, monkeypatch):
    write_light_cases(tmp_path)
    write_case(tmp_path, 0, two_pole(0.5, 100, 1e12), 0.0, 0.01, light=1)
    for index in LOADED:
        write_case(tmp_path, index, two_pole(1000, 100, 1e6), 1e-3 * index, 0.01)
    write_tap_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        stb_margins.main()


def test_main_fails_without_light_cases(tmp_path, monkeypatch):
    for index in list(LIGHT) + list(LOADED):
        write_case(tmp_path, index, two_pole(1000, 100, 1e6), 1e-3 * (index + 1), 0.01)
    write_tap_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        stb_margins.main()


# 1000 x 100 Hz against a 200 kHz pole: f^2 (1 + f^2 / 4e10) = 1e10 puts the crossover at 91.0 kHz,
# for a margin of 180 - 89.94 - 24.5 = 65.6 degrees
TAP_FC = math.sqrt((-4e10 + math.sqrt(16e20 + 16e20)) / 2)
TAP_PM = 180 - math.degrees(math.atan(TAP_FC / 100)) - math.degrees(math.atan(TAP_FC / 2e5))


def write_tap_cases(folder, order=(21, 22)):
    write_case(folder, order[0], two_pole(1000, 100, 1e6), 1e-3, 0.01, tap=1)
    write_case(folder, order[1], two_pole(1000, 100, 2e5), 50e-3, 0.01, tap=1)


def test_tap_margin_is_the_least_in_either_order(tmp_path, monkeypatch, capsys):
    for order in ((21, 22), (22, 21)):
        write_light_cases(tmp_path)
        for index in LOADED:
            write_case(tmp_path, index, two_pole(1000, 100, 1e7), 1e-3 * (index + 1), 0.01)
        write_tap_cases(tmp_path, order)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert stb_margins.main() == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(figures["pm_fbtap_deg"]) == pytest.approx(TAP_PM, abs=0.5)
        assert float(figures["pm_deg"]) > 85


@pytest.mark.parametrize("load, light", [(0.0, 0), (50e-3, 1)])
def test_tap_case_without_a_load_fails(tmp_path, monkeypatch, load, light):
    write_light_cases(tmp_path)
    for index in LOADED:
        write_case(tmp_path, index, two_pole(1000, 100, 1e7), 1e-3 * (index + 1), 0.01)
    write_tap_cases(tmp_path)
    write_case(tmp_path, 22, two_pole(1000, 100, 2e5), load, 0.01, tap=1, light=light)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        stb_margins.main()


def test_missing_tap_cases_fail(tmp_path, monkeypatch):
    write_light_cases(tmp_path)
    for index in LOADED:
        write_case(tmp_path, index, two_pole(1000, 100, 1e7), 1e-3 * (index + 1), 0.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stb_margins.main() == 1


def test_garbled_tap_column_fails(tmp_path, monkeypatch):
    write_light_cases(tmp_path)
    for index in LOADED:
        write_case(tmp_path, index, two_pole(1000, 100, 1e7), 1e-3 * (index + 1), 0.01)
    write_tap_cases(tmp_path)
    write_case(tmp_path, 22, two_pole(1000, 100, 2e5), 50e-3, 0.01, tap=0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        stb_margins.main()


def test_main_fails_when_a_loaded_case_has_no_crossover(tmp_path, monkeypatch):
    write_light_cases(tmp_path)
    for index in LOADED:
        write_case(tmp_path, index, two_pole(1000, 100, 1e5), 1e-3 * (index + 1), 0.01)
    write_tap_cases(tmp_path)
    write_case(tmp_path, 9, two_pole(0.5, 100, 1e5), 5e-3, 0.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        stb_margins.main()


# DIP BELOW THE FIRST CROSSING
# two poles at 100 Hz and two zeros at 10 kHz put a phase dip at 1 kHz, where the
# gain is still 40 dB; a third pole at 100 kHz takes the loop through 0 dB near 1 MHz
DIP_POLES = (100.0, 100.0, 1e5)
DIP_ZEROS = (1e4, 1e4)


def dip_gain(a0, freq=FREQ):
    s = 2j * np.pi * freq
    gain = a0 * np.ones_like(s)
    for zero in DIP_ZEROS:
        gain = gain * (1 + s / (2 * np.pi * zero))
    for pole in DIP_POLES:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def dip_phase(freq):
    return (sum(np.degrees(np.arctan(freq / zero)) for zero in DIP_ZEROS)
            - sum(np.degrees(np.arctan(freq / pole)) for pole in DIP_POLES))


def test_least_phase_below_crossing_finds_the_dip():
    fine = np.logspace(1, 5, 400001)
    margin = 180 + dip_phase(fine)
    result = stb_margins.margins(FREQ, dip_gain(1e5))
    assert result["phase_low_deg"] == pytest.approx(margin.min(), abs=0.1)
    assert result["phase_low_hz"] == pytest.approx(fine[np.argmin(margin)], rel=0.02)
    assert 20 < result["phase_low_deg"] < 25
    assert result["pm_deg"] > 80


def test_least_phase_stops_at_the_first_crossing():
    # at a gain of 30 the loop crosses near 550 Hz, before the dip
    result = stb_margins.margins(FREQ, dip_gain(30))
    assert len(result["crossovers"]) == 1
    assert result["phase_low_hz"] < result["crossovers"][0]
    assert result["phase_low_deg"] == pytest.approx(result["pm_deg"], abs=2)
    assert result["phase_low_deg"] > 180 + dip_phase(np.array([1e3]))[0] + 5


def test_least_phase_starts_at_fmin():
    result = stb_margins.margins(FREQ, dip_gain(1e5), fmin=3e3)
    first = FREQ[FREQ >= 3e3][0]
    assert result["phase_low_hz"] == pytest.approx(first, rel=1e-9)
    assert result["phase_low_deg"] == pytest.approx(180 + dip_phase(np.array([first]))[0], abs=0.01)


def test_garbled_gain_fails():
    gain = dip_gain(1e5)
    for bad in (np.nan, np.inf, 0):
        broken = gain.copy()
        broken[100] = bad
        with pytest.raises(ValueError):
            stb_margins.margins(FREQ, broken)
    with pytest.raises(ValueError):
        stb_margins.margins(FREQ[:-1], gain)


@pytest.mark.parametrize("dip_case", [LOADED[0], 7, 21])
def test_main_prints_the_least_phase_over_every_case(tmp_path, monkeypatch, capsys, dip_case):
    write_light_cases(tmp_path)
    for index in LOADED:
        write_case(tmp_path, index, two_pole(1000, 100, 1e6), 1e-3 * index, 0.01)
    write_tap_cases(tmp_path)
    # the dip sits in a loaded, a light or a feedback-tap case
    light = 1 if dip_case in LIGHT else 0
    tap = 1 if dip_case >= 21 else 0
    load = 3e-4 if light else 1e-3
    write_case(tmp_path, dip_case, dip_gain(1e5), load, 0.01, tap=tap, light=light)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stb_margins.main() == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    fine = np.logspace(1, 5, 40001)
    margin = 180 + dip_phase(fine)
    assert float(figures["phase_low_min_deg"]) == pytest.approx(margin.min(), abs=0.1)
    assert float(figures["phase_low_min_hz"]) == pytest.approx(fine[np.argmin(margin)], rel=0.02)
    case = next(line for line in out.splitlines() if line.startswith(f"case {dip_case}:"))
    assert f"phase low {margin.min():.1f} deg" in case


# PACKAGE CASES
PKG_FREQ = np.logspace(-3, 8, 2201)


def resonant_gain(peak_hz, q_pole, q_zero, freq=PKG_FREQ):
    """One-pole loop crossing at 100 kHz, with a pole pair over a zero pair at peak_hz."""
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * peak_hz
    shape = (s ** 2 + s * w0 / q_zero + w0 ** 2) / (s ** 2 + s * w0 / q_pole + w0 ** 2)
    return 1000 / (1 + s / (2 * np.pi * 100)) * shape


def write_pkg_case(folder, index, gain, load, esr, cdie, freq=PKG_FREQ):
    write_injections(folder, "stbpkg", index, freq, gain, {"load": load, "esr": esr, "ondie": cdie})


def write_pkg_cases(folder, resonant=None):
    index = 0
    for cdie in (0, 200e-12, 2e-9):
        for load in (1e-3, 50e-3):
            for esr in (0.01, 0.2):
                gain = resonant if index == 7 and resonant is not None else resonant_gain(50e6, 1, 1)
                write_pkg_case(folder, index, gain, load, esr, cdie)
                index += 1


def figures_of(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_package_resonance_crossing_is_judged(tmp_path, monkeypatch, capsys):
    # the shaping is 1000 at 50 MHz, where the one-pole loop is 2e-3, so the loop rises to
    # 2 there and crosses 0 dB twice more
    write_pkg_cases(tmp_path, resonant_gain(50e6, 10, 0.01))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stbpkg_margins.main() == 0
    figures = figures_of(capsys.readouterr().out)

    fine = np.logspace(7, 8, 200001)
    fine_gain = resonant_gain(50e6, 10, 0.01, fine)
    above = np.abs(fine_gain) > 1
    edges = np.nonzero(above[1:] != above[:-1])[0]
    assert len(edges) == 2
    expected = min(180 + np.degrees(np.angle(fine_gain[edge])) for edge in edges)
    assert figures["crossings_max"] == 3
    assert figures["pm_worst_case"] == 7
    assert figures["pm_worst_cdie_pf"] == pytest.approx(200)
    assert figures["pm_worst_load_ma"] == pytest.approx(50)
    assert figures["pm_worst_esr_mohm"] == pytest.approx(200)
    assert figures["pm_deg"] == pytest.approx(expected, abs=1)
    assert figures["fc_max_khz"] == pytest.approx(fine[edges[1]] / 1e3, rel=0.01)


def test_package_figures_without_resonance(tmp_path, monkeypatch, capsys):
    write_pkg_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stbpkg_margins.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["crossings_max"] == 1
    assert figures["pm_deg"] == pytest.approx(90, abs=0.5)
    assert figures["fc_min_khz"] == pytest.approx(100, rel=0.02)


def test_package_missing_case_fails(tmp_path, monkeypatch):
    write_pkg_cases(tmp_path)
    os.remove(tmp_path / "stbpkg_tv11.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stbpkg_margins.main() == 1


def test_package_extra_case_fails(tmp_path, monkeypatch):
    write_pkg_cases(tmp_path)
    write_pkg_case(tmp_path, 12, resonant_gain(50e6, 1, 1), 1e-3, 0.01, 0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stbpkg_margins.main() == 1


def test_package_garbled_case_fails(tmp_path, monkeypatch):
    write_pkg_cases(tmp_path)
    with open(tmp_path / "stbpkg_ti3.dat", "a") as handle:
        handle.write(" 2e8 1 x 0.05 0.2 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        stbpkg_margins.main()


def test_package_sweep_must_reach_100_mhz_densely(tmp_path, monkeypatch):
    short = np.logspace(-3, 7.5, 2101)
    coarse = np.logspace(-3, 8, 551)
    for freq in (short, coarse):
        write_pkg_cases(tmp_path)
        write_pkg_case(tmp_path, 5, resonant_gain(50e6, 1, 1, freq), 50e-3, 0.01, 200e-12, freq)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        with pytest.raises(ValueError):
            stbpkg_margins.main()
