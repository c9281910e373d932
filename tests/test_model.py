import dataclasses
import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import ldo_model  # noqa: E402
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"
VREF = 0.6
TT = {"VREF": 0.6, "RREF": 10e3, "COUT": 4.7e-6, "ESR_LO": 0.01, "ILOAD_LO": 1e-3, "ILOAD_HI": 50e-3, "TEMP": 27.0}


def ideal(**changes):
    """A regulator with no offset, an exact divider and a loop gain near 1e12."""
    values = dict(
        vref=VREF, ratio_error=0.0, r_upper=120e3, r_lower=120e3, offset=0.0, leak=0.0,
        swing_ea=(0.6, 0.6), swing_gain=(1e12, 1e12),
        load_current=(1e-3, 50e-3), ea_out=(0.6, 1.0), stage_gain=(1e12, 1e12), buffer_gain=(1.0, 1.0),
        pass_gm=(1.0, 1.0), out_conductance=(0.0, 0.0),
    )
    values.update(changes)
    return ldo_model.ErrorParameters(**values)


def case(name):
    return (CASES / f"model_tt_{name}.txt").read_text()


def tt_inputs():
    blocks = model_bench.read_figures(case("blocks"), model_bench.BLOCK_FIGURES)
    noise = model_bench.read_figures(case("noise"), model_bench.NOISE_FIGURES)
    regulator = model_bench.read_figures(case("regulator"), model_bench.REGULATOR_FIGURES)
    loops = {load: model_bench.read_table(case(f"loop_{load}"), model_bench.LOOP_COLUMNS) for load in ("lo", "hi")}
    spectra = {load: model_bench.read_table(case(f"noise_{load}"), model_bench.NOISE_COLUMNS) for load in ("lo", "hi")}
    return TT, blocks, loops, noise, spectra, regulator


# DC ERROR

def test_ideal_parameters_give_twice_vref():
    parameters = ideal()
    assert ldo_model.vout_light(parameters) == 2 * VREF
    assert ldo_model.errors(parameters)[1] == pytest.approx(0, abs=1e-12)
    assert ldo_model.total_error_pct(parameters) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_moves_vout_by_twice_its_value_with_its_sign(offset):
    error_lo, error_hi = ldo_model.errors(ideal(offset=offset))
    assert error_lo == pytest.approx(2 * offset, rel=1e-9)
    assert error_hi == pytest.approx(2 * offset, rel=1e-6)
    assert ldo_model.total_error_pct(ideal(offset=offset)) == pytest.approx(100 * 2e-3 / 1.2, rel=1e-6)


def test_ratio_error_shows_a_factor_of_two():
    assert ldo_model.total_error_pct(ideal(ratio_error=1e-3)) == pytest.approx(0.1, rel=1e-6)
    assert ldo_model.total_error_pct(ideal(ratio_error=2e-3)) == pytest.approx(0.2, rel=1e-6)
    assert ldo_model.errors(ideal(ratio_error=-1e-3))[0] == pytest.approx(-1.2e-3, rel=1e-6)


def test_leakage_into_vfb_pulls_vout_down_through_the_upper_leg():
    assert ldo_model.errors(ideal(leak=10e-9))[0] == pytest.approx(-1.2e-3, rel=1e-9)


def test_swing_below_mid_range_needs_vfb_higher():
    # ea_out falls from 0.6 to 0.5 V at a gain of 1000, so vfb sits 0.1 mV above vref
    parameters = ideal(swing_ea=(0.6, 0.55, 0.5), swing_gain=(1000, 1000, 1000))
    assert ldo_model.input_light(parameters) == pytest.approx(1e-4, rel=1e-9)
    assert ldo_model.errors(parameters)[0] == pytest.approx(2e-4, rel=1e-9)
    halved = ideal(swing_ea=(0.6, 0.55, 0.5), swing_gain=(500, 500, 500))
    assert ldo_model.input_light(halved) == pytest.approx(2e-4, rel=1e-9)


def test_constant_output_resistance_gives_a_linear_drop():
    # loop transconductance 0.5 x 1000 x 1 x 1 S = 500 S; divider and drain add 1e-3 S
    parameters = ideal(stage_gain=(1000, 1000, 1000), buffer_gain=(1.0, 1.0, 1.0), pass_gm=(1.0, 1.0, 1.0),
                       out_conductance=(1e-3 - 1 / 240e3,) * 3, load_current=(1e-3, 10e-3, 50e-3),
                       ea_out=(0.6, 0.8, 1.0))
    resistance = 1 / 500.001
    assert ldo_model.load_drop(parameters) == pytest.approx(resistance * 49e-3, rel=1e-9)
    assert ldo_model.load_regulation_mv_per_a(parameters) == pytest.approx(1e3 * resistance, rel=1e-9)
    assert ldo_model.errors(parameters)[1] == pytest.approx(-resistance * 49e-3, rel=1e-9)
    weaker = dataclasses.replace(parameters, pass_gm=(0.5, 0.5, 0.5))
    assert ldo_model.load_drop(weaker) / ldo_model.load_drop(parameters) == pytest.approx(2, rel=1e-5)


def test_power_law_area_is_exact_for_its_law():
    assert ldo_model.power_law_area(1e-3, 50e-3, 2.0, 2.0 / 50) == pytest.approx(2e-3 * math.log(50), rel=1e-12)
    assert ldo_model.power_law_area(1e-3, 4e-3, 1.0, 4.0) == pytest.approx((16e-6 - 1e-6) / 2 / 1e-3, rel=1e-12)


def test_loop_gain_counts_the_divider_and_drain():
    parameters = ideal(stage_gain=(1000, 1000), out_conductance=(1e-3 - 1 / 240e3, 1e-3))
    assert ldo_model.loop_gain(parameters, 0) == pytest.approx(500 / 1e-3, rel=1e-9)
    assert ldo_model.loop_gain_db(parameters, 0) == pytest.approx(20 * math.log10(5e5), rel=1e-9)


@pytest.mark.parametrize("pair, worst", [
    ((1e-3, -2e-3), -2e-3), ((-2e-3, 1e-3), -2e-3), ((2e-3, -1e-3), 2e-3), ((-1e-3, 2e-3), 2e-3),
])
def test_worst_error_in_either_order(pair, worst):
    assert ldo_model.worst_error(*pair) == worst


def test_total_error_takes_the_heavy_load_when_it_is_worse():
    drop = dict(stage_gain=(1000, 1000), out_conductance=(0.0, 0.0))
    low = ideal(offset=-1e-3, **drop)
    error_lo, error_hi = ldo_model.errors(low)
    assert abs(error_hi) > abs(error_lo)
    assert ldo_model.total_error_pct(low) == pytest.approx(100 * abs(error_hi) / 1.2, rel=1e-12)
    high = ideal(offset=1e-3, **drop)
    error_lo, error_hi = ldo_model.errors(high)
    assert abs(error_lo) > abs(error_hi)
    assert ldo_model.total_error_pct(high) == pytest.approx(100 * error_lo / 1.2, rel=1e-12)


def test_agreement_takes_the_larger_difference_in_either_order():
    assert ldo_model.agreement_pct((1e-3, 2e-3), (1.6e-3, 2.1e-3), VREF) == pytest.approx(0.05, rel=1e-9)
    assert ldo_model.agreement_pct((2e-3, 1e-3), (2.1e-3, 1.6e-3), VREF) == pytest.approx(0.05, rel=1e-9)


def test_load_points_must_agree_in_number_and_rise():
    with pytest.raises(ValueError):
        ideal(stage_gain=(1000, 1000, 1000))
    with pytest.raises(ValueError):
        ideal(load_current=(50e-3, 1e-3))
    with pytest.raises(ValueError):
        ideal(swing_ea=(0.6,), swing_gain=(1000,))


def test_every_parameter_has_a_unit_and_a_source():
    for parameters_class in (ldo_model.ErrorParameters, ldo_model.NoiseParameters):
        for name, (unit, source) in ldo_model.units(parameters_class).items():
            assert unit and source.split(":")[0] in ("corner", "blocks", "noise"), name


# NOISE

def noise(stage_noise, **changes):
    frequency = tuple(10 * 10 ** (index / 20) for index in range(81))
    values = dict(
        frequency=frequency, stage_noise=(stage_noise,) * 81, stage_gain=(1e12 + 0j,) * 81,
        transconductance=(1.0 + 0j,) * 81, ratio_error=0.0, r_upper=120e3, r_lower=120e3, out_conductance=0.0,
        rref=10e3, cout=4.7e-6, esr=0.01, temp=-ldo_model.KELVIN,
    )
    values.update(changes)
    return ldo_model.NoiseParameters(**values)


def test_flat_stage_noise_doubles_through_the_divider():
    band = math.sqrt(100e3 - 10)
    assert ldo_model.noise_uvrms(noise(10e-9)) == pytest.approx(2 * 10e-3 * band, rel=1e-6)
    assert ldo_model.noise_uvrms(noise(20e-9)) == pytest.approx(4 * 10e-3 * band, rel=1e-6)


def test_divider_and_reference_resistors_add_their_thermal_noise():
    parameters = noise(0.0, temp=27.0)
    density = 2 * math.sqrt(4 * ldo_model.BOLTZMANN * 300.15 * (60e3 + 10e3))
    assert ldo_model.noise_uvrms(parameters) == pytest.approx(1e6 * density * math.sqrt(100e3 - 10), rel=1e-6)


def test_loop_gain_of_one_halves_the_noise_gain():
    # 1 MS at the drain swamps the capacitor, so the loop is 0.5 x 2e6 x 1 S / 1e6 S = 1 at every frequency
    parameters = noise(10e-9, stage_gain=(2e6 + 0j,) * 81, out_conductance=1e6)
    assert ldo_model.noise_uvrms(parameters) == pytest.approx(10e-3 * math.sqrt(100e3 - 10), rel=1e-5)


def test_noise_grid_must_rise():
    parameters = noise(10e-9, frequency=(10.0,) * 81)
    with pytest.raises(ValueError):
        ldo_model.noise_uvrms(parameters)


# DECK OUTPUTS

def test_recorded_tt_run_gives_its_figures():
    figures = model_bench.evaluate(*tt_inputs())
    assert figures["agree_pct"] == pytest.approx(0.000380012, rel=1e-3)
    assert figures["total_error_pct"] == pytest.approx(0.00711206, rel=1e-3)
    assert figures["noise_uvrms"] == pytest.approx(31.792, rel=1e-3)
    assert figures["agree_pct"] < 0.2


def test_noise_deck_off_its_load_point_fails():
    values, blocks, loops, noise_figures, spectra, regulator = tt_inputs()
    noise_figures["noise_ea_v_hi"] += 0.01
    with pytest.raises(BenchError):
        model_bench.evaluate(values, blocks, loops, noise_figures, spectra, regulator)


def test_missing_figure_fails():
    text = "\n".join(line for line in case("blocks").splitlines() if not line.startswith("a_ea_p4 "))
    with pytest.raises(BenchError, match="a_ea_p4"):
        model_bench.read_figures(text, model_bench.BLOCK_FIGURES)


@pytest.mark.parametrize("value", ["0.6x", "nan", "inf", "-"])
def test_garbled_figure_fails(value):
    text = case("regulator").replace("error_v_hi = 6.16042E-06", f"error_v_hi = {value}")
    with pytest.raises(BenchError, match="error_v_hi"):
        model_bench.read_figures(text, model_bench.REGULATOR_FIGURES)


def test_empty_or_repeated_figure_fails():
    empty = case("regulator").replace("error_v_hi = 6.16042E-06", "error_v_hi = ")
    with pytest.raises(BenchError, match="error_v_hi"):
        model_bench.read_figures(empty, model_bench.REGULATOR_FIGURES)
    with pytest.raises(BenchError, match="twice"):
        model_bench.read_figures(case("regulator") + "\nerror_v_hi = 1e-5\n", model_bench.REGULATOR_FIGURES)


def test_table_reads_its_columns():
    table = model_bench.read_table(case("loop_lo"), model_bench.LOOP_COLUMNS)
    assert len(table["frequency"]) == 81
    assert table["frequency"][0] == pytest.approx(10)
    assert table["frequency"][-1] == pytest.approx(100e3)


def test_garbled_table_fails():
    lines = case("loop_lo").splitlines()
    with pytest.raises(BenchError, match="columns"):
        model_bench.read_table(case("loop_lo"), model_bench.NOISE_COLUMNS)
    with pytest.raises(BenchError, match="fields"):
        model_bench.read_table("\n".join(lines[:5] + [lines[5].rsplit(maxsplit=1)[0]]), model_bench.LOOP_COLUMNS)
    with pytest.raises(BenchError, match="not a number"):
        model_bench.read_table("\n".join(lines[:5] + [lines[5].replace("e+0", "x+0", 1)]), model_bench.LOOP_COLUMNS)
    with pytest.raises(BenchError, match="fewer than two"):
        model_bench.read_table("\n".join(lines[:3]), model_bench.LOOP_COLUMNS)
    with pytest.raises(BenchError, match="rise"):
        model_bench.read_table("\n".join(lines[:4] + [lines[3]]), model_bench.LOOP_COLUMNS)
    with pytest.raises(BenchError, match="empty"):
        model_bench.read_table("", model_bench.LOOP_COLUMNS)


@pytest.mark.parametrize("line", [
    "Error: RHS \"0.001 + i_upper\" invalid",
    "Warning: Dynamic gmin stepping failed",
    "Note: Transient op started",
    "Error: &target_lo: no such variable.",
    "Warning from checkvalid: vector i_upper is not available or has zero length.",
])
def test_simulator_complaints_fail(line):
    with pytest.raises(BenchError):
        model_bench.check_log("blocks.sp", "Circuit: error and noise model\n" + line + "\nea_mid_v = 0.6\n")


def test_clean_log_passes():
    model_bench.check_log("blocks.sp", "Circuit: error and noise model: gain stage\n" + case("blocks"))
