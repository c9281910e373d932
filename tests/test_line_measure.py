import pytest

from deck_blocks import block, run, waveform

DECK = "benches/line.sp"


def line_deck(slopes=(0.002, -0.004), waves=("line_falling_worst.pwl", "line_rising_worst.pwl"), headroom=0.25):
    """VOUT is 1.2 V plus a slope against VIN, clipped at VIN less a headroom, plus a transient wave."""
    lines = [
        "line measurement on known VOUT waveforms",
        "vvin vin_src 0 dc 1.62 pwl(0 1.62 20u 1.62 21u 1.98 420u 1.98 421u 1.62)",
        "rvin vin_src vin 0.05",
        "vslope slope 0 0",
        "vheadroom headroom_src 0 0",
        "vwave wave 0 dc 0 pwl(0 0 1 0)",
        "bvout vout 0 v = min(1.2 + v(slope)*(v(vin_src) - 1.8), v(vin) - v(headroom_src)) + v(wave)",
        ".csparam target=1.2",
        ".control",
        "set num_threads=1",
        "let regs = vector(2)",
        f"let excursions = vector({len(waves)})",
        "let load = 0",
        "let esr = 0",
        "let k = 0",
    ]
    for index, slope in enumerate(slopes):
        lines += [
            f"let k = {index}",
            f"alter vslope dc = {slope}",
            "dc vvin 1.62 1.98 0.02",
            block(DECK, "LINE REGULATION"),
        ]
    lines += ["alter vslope dc = 0"]
    for index, case in enumerate(waves):
        lines += [
            f"let k = {index}",
            f"alter @vwave[pwl] = [ {waveform(case)} ]",
            "tran 0.1u 820u 0 1u",
            block(DECK, "LINE TRANSIENT"),
        ]
    lines += [
        f"alter vheadroom dc = {headroom}",
        "alter @vwave[pwl] = [ 0 0 1 0 ]",
        "dc vvin 1.98 1.1 -0.005",
        block(DECK, "DROPOUT POINT"),
        block(DECK, "FIGURES"),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def test_known_line_figures(tmp_path):
    status, figures, log = run(line_deck(), tmp_path)
    assert status == 0, log
    assert figures["line_reg_lo_mv_per_v"] == pytest.approx(2, abs=1e-3)
    assert figures["line_reg_hi_mv_per_v"] == pytest.approx(-4, abs=1e-3)
    assert figures["line_reg_mv_per_v"] == pytest.approx(4, abs=1e-3)
    assert figures["line_tran_mv"] == pytest.approx(16, abs=0.01)
    assert figures["dropout_v"] == pytest.approx(1.432, abs=1e-4)
    assert figures["dropout_mv"] == pytest.approx(250, abs=0.1)


def test_worst_picked_in_either_order(tmp_path):
    waves = ("line_rising_worst.pwl", "line_falling_worst.pwl")
    status, figures, log = run(line_deck(slopes=(4.5e-3, -1e-3), waves=waves, headroom=0.3), tmp_path)
    assert status == 0, log
    assert figures["line_reg_mv_per_v"] == pytest.approx(4.5, abs=1e-3)
    assert figures["line_tran_mv"] == pytest.approx(16, abs=0.01)
    assert figures["dropout_v"] == pytest.approx(1.482, abs=1e-4)
    assert figures["dropout_mv"] == pytest.approx(300, abs=0.1)


def test_falling_edge_excursion_alone(tmp_path):
    status, figures, log = run(line_deck(waves=("line_falling_worst.pwl",)), tmp_path)
    assert status == 0, log
    # 12.5 mV below the 0.5 mV level settled before the falling edge
    assert figures["line_tran_mv"] == pytest.approx(12.5, abs=0.01)


def test_unsettled_level_fails(tmp_path):
    status, figures, log = run(line_deck(waves=("line_unsettled.pwl", "line_rising_worst.pwl")), tmp_path)
    assert status != 0
    assert "not settled" in log
    assert "line_tran_mv" not in figures


def test_no_dropout_in_the_sweep_fails(tmp_path):
    status, figures, log = run(line_deck(headroom=-0.2), tmp_path)
    assert status != 0
    assert "does not fall 1.5 %" in log
    assert "dropout_v" not in figures


def test_missing_output_fails(tmp_path):
    status, figures, log = run(line_deck().replace("bvout vout 0", "bvout vnowhere 0"), tmp_path)
    assert status != 0
    assert "line_reg_mv_per_v" not in figures
