import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import plot_curves  # noqa: E402
import write_tables  # noqa: E402
from write_tables import TableError  # noqa: E402

READ_CASES = write_tables.file_reader(CASES)


def run_copy(tmp_path, name="datasheet_run"):
    copy = tmp_path / name
    shutil.copytree(CASES / name, copy)
    return copy


def collected(run=CASES / "datasheet_run"):
    rows, report = write_tables.collect(run, READ_CASES, "datasheet_config.toml")
    return {row.name: row for row in rows}, rows, report


def plain_row(low=None, high=None, unit="mV", values=()):
    row = write_tables.Row("row", "bench", "figure", low, high, unit)
    row.values = list(values)
    return row


# FIGURES AND LIMITS

@pytest.mark.parametrize("value, text", [
    (0.0467, "0.0467"), (0.24, "0.240"), (70.21, "70.2"), (2.1, "2.10"), (158.2, "158"),
    (1519.07, "1519"), (0.000611202, "0.000611"), (-2.1, "-2.10"), (0.0, "0"), (999.6, "1000"),
])
def test_three_significant_digits(value, text):
    assert write_tables.figure(value) == text


@pytest.mark.parametrize("value, digits, text", [(1.2061, 4, "1.206"), (1.2137, 4, "1.214"), (1.2061, 3, "1.21")])
def test_more_digits_where_asked(value, digits, text):
    assert write_tables.figure(value, digits) == text


@pytest.mark.parametrize("low, high, digits", [
    (None, 1.218, 4), (None, 1.5, 3), (50, None, 3), (-20, 20, 3), (None, 0, 3), (None, 0.3, 3), (None, 1000, 3),
])
def test_digits_follow_the_limit(low, high, digits):
    assert write_tables.digits_for(plain_row(low, high)) == digits


def test_figures_near_a_four_digit_limit_keep_four_digits():
    row = plain_row(high=1.218, unit="V", values=[("tt", 1.2061), ("ff_hot", 1.2137)])
    assert write_tables.worst_text(row) == "1.214 V (ff_hot)"
    assert write_tables.tt_text(row) == "1.206 V"
    row = plain_row(high=1.218, unit="V", values=[("ff_hot", 1.2137), ("tt", 1.2061)])
    assert write_tables.worst_text(row) == "1.214 V (ff_hot)"


@pytest.mark.parametrize("low, high, unit, text", [
    (None, 1.5, "%", "at most 1.5 %"), (50, None, "deg", "at least 50 deg"),
    (-20, 20, "mV/A", "within 20 mV/A"), (15, 25, "mA", "15 to 25 mA"), (None, 0, "", "0"),
    (0, None, "ns", "at least 0 ns"),
])
def test_limit_words(low, high, unit, text):
    assert write_tables.limit_text(plain_row(low, high, unit)) == text


@pytest.mark.parametrize("values", [[("tt", 1.0), ("ss_hot", 2.0)], [("ss_hot", 2.0), ("tt", 1.0)]])
def test_worst_of_a_max_row_is_the_greatest_in_either_order(values):
    assert write_tables.worst(plain_row(high=5), values) == ("ss_hot", 2.0)


@pytest.mark.parametrize("values", [[("tt", 1.0), ("ff_hot", 2.0)], [("ff_hot", 2.0), ("tt", 1.0)]])
def test_worst_of_a_min_row_is_the_least_in_either_order(values):
    assert write_tables.worst(plain_row(low=0), values) == ("tt", 1.0)


@pytest.mark.parametrize("values", [[("tt", 3.0), ("ss_cold", -4.0)], [("ss_cold", -4.0), ("tt", 3.0)]])
def test_worst_of_a_symmetric_row_is_the_largest_magnitude(values):
    row = plain_row(-10, 10, values=values)
    assert write_tables.worst_text(row) == "-4.00 mV (ss_cold)"


@pytest.mark.parametrize("values", [
    [("ff_cold sample 2", 16.1), ("tt sample 1", 19.7), ("ss_hot sample 9", 23.8)],
    [("ss_hot sample 9", 23.8), ("tt sample 1", 19.7), ("ff_cold sample 2", 16.1)],
])
def test_range_row_gives_both_ends_in_either_order(values):
    row = plain_row(15, 25, "mA", values)
    assert write_tables.worst_text(row) == "16.1 mA and 23.8 mA (ff_cold, ss_hot)"


def test_tt_only_and_equal_values():
    assert write_tables.worst_text(plain_row(high=1, values=[("tt", 0.2)])) == "(tt only)"
    assert write_tables.worst_text(plain_row(high=0, unit="", values=[("tt", 0.0), ("ss_hot", 0.0)])) == "0"


# TABLES FROM A RUN

def test_statuses_sources_and_typicals():
    by_name, _, report = collected()
    assert report["verdict"] == "OPEN"
    expected = {
        "total_error": ("met", "extracted core"),
        "load_reg": ("met", "extracted core"),
        "undershoot": ("missed", "extracted core"),
        "model_agreement": ("not built, listed", ""),
        "rtl_bench": ("not built, listed", ""),
        "psrr": ("missed", "extracted core"),
        "ea_gain": ("met", "extracted core"),
        "test_tap_delay": ("met", "schematic, no core"),
    }
    for name, (status, source) in expected.items():
        assert (by_name[name].status, by_name[name].source) == (status, source), name
    assert by_name["total_error"].nominal == pytest.approx(0.2012)  # nominal run's log, not a sample
    assert by_name["ea_offset_sigma"].nominal == pytest.approx(0.518)
    assert by_name["ea_gain"].nominal is None


def test_readme_rows():
    _, rows, _ = collected()
    core_rows, _ = write_tables.collect(CASES / "datasheet_core_run", READ_CASES, "datasheet_core.toml")
    lines = write_tables.readme_lines(rows, core_rows)
    assert lines[0] == "| row | limit | tt | worst case | netlist | status |"
    for line in [
        "| total_error | at most 1.5 % | 0.229 % | 0.240 % (ss_cold) | extracted core | met |",
        "| load_reg | within 20 mV/A | 1.69 mV/A | -2.10 mV/A (ss_cold) | extracted core | met |",
        "| undershoot | at most 40 mV | 25.6 mV | 41.2 mV (ss_cold) | extracted core | missed |",
        "| model_agreement | at most 0.2 % |  |  |  | not built, listed |",
        "| rtl_bench, rtl_reset | 0 |  |  |  | not built, listed |",
        "| psrr (stretch) | at least 40 dB | 38.3 dB | 34.6 dB (ss_cold) | extracted core | missed |",
        "| ea_offset_sigma | at most 0.7 mV | 0.518 mV | (tt only) | extracted core | met |",
        "| ea_gain | at least 62 dB | 76.2 dB | 63.1 dB (ss_cold) | extracted core | met |",
        "| test_tap_delay | 100 to 300 us | 158 us | 115 us and 218 us (ff_cold, ss_cold) | schematic, no core | met |",
        "| core_flatness (`signoff/core.toml`) | at most 8 % | 0.190 % | 6.50 % (ff_hot) | drawn core, extracted | met |",
    ]:
        assert line in lines
    assert len(lines) == 2 + 10


def test_datasheet_rows():
    _, rows, report = collected()
    core = write_tables.collect(CASES / "datasheet_core_run", READ_CASES, "datasheet_core.toml")
    lines = write_tables.datasheet_lines(rows, report, "abc1234", core)
    assert lines[0].startswith("Figures from `signoff run signoff/ldo.toml` on commit abc1234")
    assert "verdict OPEN" in lines[0] and "`signoff run signoff/core.toml` (verdict PASS)" in lines[0]
    for line in [
        "| total_error | 0.0500 | 0.201 | 0.240 | % | at most 1.5 | extracted core | met |",
        "| load_reg | -2.10 | 1.69 | 1.69 | mV/A | within 20 | extracted core | met |",
        "| ea_gain | 63.1 | 77.0\\* | 78.3 | dB | at least 62 | extracted core | met |",
        "| ea_offset_sigma | 0.518 | 0.518 | 0.518 | mV | at most 0.7 | extracted core | met |",
        "| test_tap_delay | 115 | 158 | 218 | us | 100 to 300 | schematic | met |",
        "| rtl_reset |  |  |  |  | 0 |  | not built, listed |",
        "| psrr (stretch) | 34.6 | 38.3 | 38.3 | dB | at least 40 | extracted core | missed |",
        "| core_flatness | 0.190 | 0.190 | 6.50 | % | at most 8 | extracted core | met |",
    ]:
        assert line in lines
    assert lines[-1].startswith("\\* median of the tt mismatch samples")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_row_missing_from_values_fails(tmp_path):
    run = run_copy(tmp_path)
    edit(run / "spec" / "values.csv", "undershoot,tt,25.6,mV,schematic\nundershoot,ss_cold,41.2,mV,schematic\n", "")
    with pytest.raises(TableError, match="undershoot .*missing from values.csv"):
        collected(run)


def test_garbled_number_fails(tmp_path):
    run = run_copy(tmp_path)
    edit(run / "spec" / "values.csv", "load_reg,tt,1.69,", "load_reg,tt,1.6.9,")
    with pytest.raises(TableError, match="not a number"):
        collected(run)


def test_unparsed_nominal_log_fails(tmp_path):
    run = run_copy(tmp_path)
    edit(run / "spec" / "dc" / "tt" / "run.log", "error_pct = 0.2012", "error_pct = garbled")
    with pytest.raises(TableError, match="prints no error_pct"):
        collected(run)


def test_unit_that_differs_from_the_configuration_fails(tmp_path):
    run = run_copy(tmp_path)
    edit(run / "spec" / "values.csv", "undershoot,tt,25.6,mV,", "undershoot,tt,25.6,V,")
    with pytest.raises(TableError, match="unit"):
        collected(run)


def test_row_unknown_to_the_configuration_fails(tmp_path):
    run = run_copy(tmp_path)
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("nokit_row,tt,1.0,mV,schematic\n")
    with pytest.raises(TableError, match="nokit_row"):
        collected(run)


def test_missing_report_sections_fail(tmp_path):
    run = run_copy(tmp_path)
    report = run / "report.json"
    text = report.read_text()
    report.write_text(text.replace('"spec": {', '"other": {'))
    with pytest.raises(TableError, match="no spec check"):
        collected(run)
    report.write_text(text.replace('"notes"', '"remarks"'))
    with pytest.raises(TableError, match="no notes"):
        collected(run)
    report.write_text(text.replace('"figures"', '"numbers"'))
    with pytest.raises(TableError, match="no figures"):
        collected(run)
    report.write_text(text.replace('"spec.undershoot"', '"spec.undershoots"'))
    with pytest.raises(TableError, match="undershoot is in values.csv, and has no figure"):
        collected(run)
    report.write_text(text.replace('"stretch row psrr, missed', '"stretch row psrx, missed'))
    with pytest.raises(TableError, match="no note for stretch row psrr"):
        collected(run)
    report.write_text(text.replace('"name": "undershoot"', '"name": "undershoots"'))
    with pytest.raises(TableError, match="no item for row undershoot"):
        collected(run)
    report.unlink()
    with pytest.raises(TableError, match="report.json is missing"):
        collected(run)


def test_run_that_could_not_judge_fails(tmp_path):
    run = run_copy(tmp_path)
    edit(run / "report.json", '"items": [', '"items": [\n{"name": "run", "status": "error", "text": "ngspice is missing"},')
    with pytest.raises(TableError, match="could not run: ngspice is missing"):
        collected(run)


def test_bench_without_cells_file_fails(tmp_path):
    run = run_copy(tmp_path)
    (run / "spec" / "step" / "tt" / "cells.spice").unlink()
    with pytest.raises(TableError, match="no run with a cells.spice"):
        collected(run)


@pytest.mark.parametrize("text, netlist", [
    ("* The cells of bench dc\n* ldo_core, extracted by Magic\n.subckt ldo_core a b\n.ends\n", "extracted core"),
    ("* The cells of bench dc\n* ldo_core\n.subckt ldo_core a b\n.ends\n", "schematic"),
    ("* The cells of bench bias\n* ldo_bias\n.subckt ldo_bias a b\n.ends\n", "schematic, no core"),
])
def test_netlist_of_a_run(tmp_path, text, netlist):
    (tmp_path / "cells.spice").write_text(text)
    assert write_tables.core_netlist(tmp_path / "cells.spice") == netlist


def test_unknown_commit_fails_before_writing(capsys):
    before = write_tables.README.read_text()
    assert write_tables.main([str(CASES / "datasheet_run"), "0000000000nokit"]) == 1
    assert "no commit" in capsys.readouterr().err
    assert write_tables.README.read_text() == before


# MARKED REGIONS

MARKERS = write_tables.README_MARKERS
DOCUMENT = f"# Title\n\nabove\n\n{MARKERS[0]}\n| old |\n{MARKERS[1]}\n\nbelow\n"


def test_replacement_keeps_the_text_around_the_markers():
    new = write_tables.replace_between(DOCUMENT, MARKERS, ["| new |", "| rows |"], "doc")
    assert new == f"# Title\n\nabove\n\n{MARKERS[0]}\n| new |\n| rows |\n{MARKERS[1]}\n\nbelow\n"
    assert write_tables.replace_between(new, MARKERS, ["| new |", "| rows |"], "doc") == new


@pytest.mark.parametrize("document, words", [
    (DOCUMENT.replace(MARKERS[1], ""), "0 times"),
    (DOCUMENT.replace(MARKERS[0], ""), "0 times"),
    (DOCUMENT + MARKERS[0] + "\n", "2 times"),
    (f"{MARKERS[1]}\n| old |\n{MARKERS[0]}\n", "before"),
])
def test_missing_doubled_or_swapped_markers_fail(document, words):
    with pytest.raises(TableError, match=words):
        write_tables.replace_between(document, MARKERS, ["| new |"], "doc")


def test_project_documents_hold_each_marker_once():
    for path, markers in ((write_tables.README, write_tables.README_MARKERS),
                          (write_tables.DATASHEET, write_tables.DATASHEET_MARKERS)):
        lines = [line.strip() for line in path.read_text().splitlines()]
        assert [lines.count(marker) for marker in markers] == [1, 1], path


# CURVE FIGURES

def test_rms_of_a_flat_density():
    freq = np.logspace(1, 6, 101)
    density = np.full_like(freq, 10e-9)
    assert plot_curves.noise_rms(freq, density) == pytest.approx(10e-9 * math.sqrt(100e3 - 10), rel=1e-6)


def test_rms_of_a_flicker_density_and_a_band_between_points():
    freq = np.logspace(0, 6, 61)
    density = np.sqrt(1e-12 / freq)  # 1 uV/sqrt(Hz) at 1 Hz
    assert plot_curves.noise_rms(freq, density) == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-6)
    assert plot_curves.noise_rms(freq, density, 15.0, 25e3) == pytest.approx(
        1e-6 * math.sqrt(math.log(25e3 / 15.0)), rel=1e-6)


def test_rms_needs_the_whole_band():
    freq = np.logspace(2, 6, 41)
    with pytest.raises(plot_curves.CurveError, match="not 10 to 100000 Hz"):
        plot_curves.noise_rms(freq, np.full_like(freq, 1e-8))


def test_undershoot_of_a_known_dip():
    time = np.linspace(0, 100e-6, 1001)
    after = np.clip(time - 20e-6, 0, None) / 2e-6
    vout = 1.2 - 0.0256 * after * np.exp(1 - after)  # least at 22 us
    assert plot_curves.undershoot(time, vout, 20e-6) == pytest.approx(0.0256)
    assert plot_curves.undershoot(time, 2.4 - vout, 20e-6) == pytest.approx(0.0)


@pytest.mark.parametrize("figures", [{"tt": 38.3, "ff_cold": 34.6}, {"ff_cold": 34.6, "tt": 38.3}])
def test_worst_corner_in_either_order(figures):
    assert plot_curves.worst_corner(figures) == "ff_cold"
    assert plot_curves.worst_corner(figures, lowest=False) == "tt"


def test_phase_margin_of_an_integrator_and_a_pole():
    pole = 2 * math.pi * 100e3
    freq = np.logspace(1, 7, 601)
    s = 2j * math.pi * freq
    gain = math.sqrt(2) * pole / (s * (1 + s / pole))  # crosses one at the pole, with 45 deg left
    margin, crossover = plot_curves.loop_margin(freq, gain)
    assert margin == pytest.approx(45.0, abs=0.1)
    assert crossover == pytest.approx(100e3, rel=0.01)


def test_error_samples_and_their_figure(tmp_path):
    samples = plot_curves.read_errors(CASES / "datasheet_errors.csv")
    assert len(samples["model"]) == 60 and len(samples["transistor"]) == 6
    assert {corner for corner, _ in samples["transistor"]} == {"tt", "ss_cold"}
    path = plot_curves.plot_montecarlo(CASES / "datasheet_errors.csv", tmp_path, "commit nokit00")
    assert path.stat().st_size < plot_curves.LARGEST_KB * 1024


@pytest.mark.parametrize("old, new, words", [
    ("transistor,tt,1,", "transistor,tt,1,abc", "not a number"),
    ("model,tt,1,", "layout,tt,1,", "unknown source"),
    ("source,corner,sample,error_pct", "source,corner,error_pct", "header"),
])
def test_garbled_error_samples_fail(tmp_path, old, new, words):
    path = tmp_path / "errors.csv"
    text = (CASES / "datasheet_errors.csv").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plot_curves.CurveError, match=words):
        plot_curves.read_errors(path)


def test_missing_error_file_fails(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="missing"):
        plot_curves.read_errors(tmp_path / "errors.csv")


def test_brownout_edges_give_vin_at_each_change():
    time = np.arange(8) * 1e-3
    supply = np.array([1.62, 1.50, 1.40, 1.36, 1.30, 1.45, 1.51, 1.62])
    ok = np.array([1.62, 1.50, 1.40, 0.0, 0.0, 0.0, 1.51, 1.62])
    edges = plot_curves.ok_edges(time, supply, ok)
    assert edges == [(pytest.approx(3e-3), pytest.approx(1.36), False), (pytest.approx(6e-3), pytest.approx(1.51), True)]
    # a rise before a fall keeps its order and sense
    assert [rising for _, _, rising in plot_curves.ok_edges(time, supply, supply - ok)] == [True, False]
    assert plot_curves.ok_edges(time, supply, supply) == []


def test_brownout_edges_fail_on_garbled_input():
    with pytest.raises(plot_curves.CurveError):
        plot_curves.ok_edges(np.arange(3), np.ones(3), np.ones(2))
    with pytest.raises(plot_curves.CurveError):
        plot_curves.ok_edges([], [], [])
