import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stb_margins  # noqa: E402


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
    noload = {"crossovers": [1e3], "pm_deg": 30.0, "gm_db": None, "low_db": 80.0}
    for cases in ([(1e-3, 0.01, good), (5e-2, 0.2, bad)], [(5e-2, 0.2, bad), (1e-3, 0.01, good)]):
        figures = stb_margins.summarise(cases + [(0.0, 0.01, noload)])
        assert figures["pm_deg"] == 52.0
        assert figures["pm_worst_load_ma"] == pytest.approx(50)
        assert figures["gm_db"] == 15.0
        assert figures["fc_min_khz"] == pytest.approx(10)
        assert figures["fc_max_khz"] == pytest.approx(200)
        assert figures["dc_gain_db"] == 60.0
        assert figures["pm_noload_deg"] == 30.0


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
    write(tmp_path / "stb_ti0.dat", " frequency tir tii load esr tap\n 1 2 3 1e-3 0.01 0\n 3 2 3 1e-3 0.01 0\n")
    with pytest.raises(ValueError):
        stb_margins.load_case(str(tmp_path), 0)


def test_main_fails_on_missing_cases(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stb_margins.main() == 1


def write_case(folder, index, gain, load, esr, tap=0):
    ratio = 2 * gain + 1  # equal return ratios x give a loop gain of (x - 1) / 2
    with open(folder / f"stb_tv{index}.dat", "w") as handle:
        handle.write(" frequency tvr tvi\n")
        for f, x in zip(FREQ, ratio):
            handle.write(f" {f:.10e} {x.real:.10e} {x.imag:.10e}\n")
    with open(folder / f"stb_ti{index}.dat", "w") as handle:
        handle.write(" frequency tir tii load esr tap\n")
        for f, x in zip(FREQ, ratio):
            handle.write(f" {f:.10e} {x.real:.10e} {x.imag:.10e} {load} {esr} {tap}\n")


def test_main_reports_an_open_no_load_loop_and_judges_the_rest(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, 0, two_pole(0.5, 100, 1e12), 0.0, 0.01)
    for index in range(1, 13):
        second = 3e4 if index == 7 else 1e6
        write_case(tmp_path, index, two_pole(1000, 100, second), 1e-3 * index, 0.01)
    write_tap_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stb_margins.main() == 0
    out = capsys.readouterr().out
    assert "case 0: no load, no margin" in out
    assert "pm_noload_deg" not in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # 1000 x 100 Hz against a 30 kHz pole: crossover at 50.8 kHz, margin 30.66 degrees
    assert float(figures["pm_deg"]) == pytest.approx(30.66, abs=0.3)
    assert float(figures["pm_worst_load_ma"]) == pytest.approx(7)
    # the tap cases are judged apart and do not enter pm_deg
    assert float(figures["pm_fbtap_deg"]) == pytest.approx(TAP_PM, abs=0.3)


# 1000 x 100 Hz against a 200 kHz pole: f^2 (1 + f^2 / 4e10) = 1e10 puts the crossover at 91.0 kHz,
# for a margin of 180 - 89.94 - 24.5 = 65.6 degrees
TAP_FC = math.sqrt((-4e10 + math.sqrt(16e20 + 16e20)) / 2)
TAP_PM = 180 - math.degrees(math.atan(TAP_FC / 100)) - math.degrees(math.atan(TAP_FC / 2e5))


def write_tap_cases(folder, order=(13, 14)):
    write_case(folder, order[0], two_pole(1000, 100, 1e6), 1e-3, 0.01, tap=1)
    write_case(folder, order[1], two_pole(1000, 100, 2e5), 50e-3, 0.01, tap=1)


def test_tap_margin_is_the_least_in_either_order(tmp_path, monkeypatch, capsys):
    for order in ((13, 14), (14, 13)):
        for index in range(13):
            write_case(tmp_path, index, two_pole(1000, 100, 1e7), 1e-3 * (index + 1), 0.01)
        write_tap_cases(tmp_path, order)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert stb_margins.main() == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(figures["pm_fbtap_deg"]) == pytest.approx(TAP_PM, abs=0.5)
        assert float(figures["pm_deg"]) > 85


def test_missing_tap_cases_fail(tmp_path, monkeypatch):
    for index in range(13):
        write_case(tmp_path, index, two_pole(1000, 100, 1e7), 1e-3 * (index + 1), 0.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stb_margins.main() == 1


def test_garbled_tap_column_fails(tmp_path, monkeypatch):
    for index in range(13):
        write_case(tmp_path, index, two_pole(1000, 100, 1e7), 1e-3 * (index + 1), 0.01)
    write_tap_cases(tmp_path)
    write_case(tmp_path, 14, two_pole(1000, 100, 2e5), 50e-3, 0.01, tap=0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        stb_margins.main()


def test_main_fails_when_a_loaded_case_has_no_crossover(tmp_path, monkeypatch):
    for index in range(13):
        write_case(tmp_path, index, two_pole(1000, 100, 1e5), 1e-3 * (index + 1), 0.01)
    write_tap_cases(tmp_path)
    write_case(tmp_path, 5, two_pole(0.5, 100, 1e5), 5e-3, 0.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        stb_margins.main()
