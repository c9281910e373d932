import pytest

from deck_blocks import block, run, waveform

DECK = "benches/startup.sp"
RAMPS = [("1e-4", "1.2e-3"), ("2e-3", "3.1e-3")]


def startup_deck(fast, slow):
    lines = [
        "start-up measurement on known VOUT waveforms",
        "vvout vout 0 pwl(0 0 1 0)",
        "vvref vref_src 0 0.6",
        ".control",
        "set num_threads=1",
        "let settles = vector(2)",
        "let peaks = vector(2)",
        "let run = 0",
    ]
    for index, (case, (ramp, stop)) in enumerate(zip((fast, slow), RAMPS)):
        lines += [
            f"let run = {index}",
            f"set ramp = {ramp}",
            f"alter @vvout[pwl] = [ {waveform(case)} ]",
            f"tran 0.1u {stop} 0 1u",
            block(DECK, "SETTLING AND PEAK"),
        ]
    lines += [block(DECK, "FIGURES"), ".endc", ".end", ""]
    return "\n".join(lines)


def test_slow_ramp_peak_is_the_worst(tmp_path):
    status, figures, log = run(startup_deck("startup_fast_inside.pwl", "startup_slow_over.pwl"), tmp_path)
    assert status == 0, log
    assert figures["settle_us"] == pytest.approx(52, abs=0.5)
    assert figures["settle_slow_us"] == pytest.approx(100, abs=0.5)
    assert figures["peak_fast_v"] == pytest.approx(1.215, abs=1e-4)
    assert figures["peak_slow_v"] == pytest.approx(1.224, abs=1e-4)
    assert figures["peak_v"] == pytest.approx(1.224, abs=1e-4)


def test_fast_ramp_peak_is_the_worst(tmp_path):
    status, figures, log = run(startup_deck("startup_fast_over.pwl", "startup_slow_inside.pwl"), tmp_path)
    assert status == 0, log
    # entry from above the band, and a slow ramp already inside before VIN reaches the supply
    assert figures["settle_us"] == pytest.approx(90, abs=0.5)
    assert figures["settle_slow_us"] == 0
    assert figures["peak_fast_v"] == pytest.approx(1.23, abs=1e-4)
    assert figures["peak_slow_v"] == pytest.approx(1.21, abs=1e-4)
    assert figures["peak_v"] == pytest.approx(1.23, abs=1e-4)


def test_vout_never_in_band_fails(tmp_path):
    status, figures, log = run(startup_deck("startup_fast_inside.pwl", "startup_slow_never.pwl"), tmp_path)
    assert status != 0
    assert "never enters the band" in log
    assert "peak_v" not in figures


def test_vout_leaving_the_band_fails(tmp_path):
    status, figures, log = run(startup_deck("startup_fast_leaves.pwl", "startup_slow_over.pwl"), tmp_path)
    assert status != 0
    assert "outside the band at the end" in log
    assert "settle_us" not in figures


def test_missing_waveform_fails(tmp_path):
    deck = startup_deck("startup_fast_inside.pwl", "startup_slow_over.pwl").replace("vvout vout", "vvout vnowhere")
    status, figures, log = run(deck, tmp_path)
    assert status != 0
    assert "peak_v" not in figures
