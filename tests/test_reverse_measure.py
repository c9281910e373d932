import pytest

from deck_blocks import block, run, waveform

DECK = "benches/reverse.sp"

# VIN passes vout + 0.1 V (1.3 V) 0.516 us into the fall from 1.62 V and 0.694 us into the fall from 1.98 V
LIGHT = 1e-3
HEAVY = 50e-3
CASES = ((1.62, LIGHT, "reverse_light_small.pwl"), (1.62, HEAVY, "reverse_heavy_small.pwl"),
         (1.98, LIGHT, "reverse_light_large.pwl"), (1.98, HEAVY, "reverse_heavy_small.pwl"))


def reverse_deck(cases=CASES, vout="reverse_vout_back.pwl", missing=None):
    """Each case drives VIN through the bench's dip and plays known VOUT, rev and reverse-current waves."""
    lines = [
        "reverse measurement on known waveforms",
        "vvin vin 0 dc 1.62 pwl(0 1.62 20u 1.62 21u 1.0 71u 1.0 72u 1.62)",
        f"vvout vout 0 dc 1.2 pwl({waveform(vout)})",
        f"vrev revnode 0 dc 0 pwl({waveform('reverse_rev.pwl')})",
        "vcurrent current 0 dc 0 pwl(0 0 1 0)",
        "vcomparator comparator 0 dc 0.7e-6",
        "* rev creeps to 40 mV at the bottom of the supply sweep",
        "bquiet quiet 0 v = 0.04*(1.98 - v(vin))/0.36",
        ".csparam target=1.2",
        ".csparam load_lo=1e-3",
        ".control",
        "set num_threads=1",
        block(DECK, "RESULT VECTORS"),
    ]
    for index, (start, load, current) in enumerate(cases):
        probe = "nowhere" if index == missing else "current"
        lines += [
            f"let k = {index}",
            f"let load = {load}",
            f"set start = {start}",
            f"alter @vvin[pwl] = [ 0 {start} 20u {start} 21u 1.0 71u 1.0 72u {start} 472u {start} ]",
            f"alter @vcurrent[pwl] = [ {waveform(current)} ]",
            "tran 10n 472u 0 10n",
            f"let reverse = v({probe})",
            "let rev = v(revnode)",
            "let icomparator = v(comparator)",
            block(DECK, "DIP"),
        ]
    lines += [
        "alter @vvin[pwl] = [ 0 1.8 20u 1.8 21u 0 71u 0 ]",
        f"alter @vcurrent[pwl] = [ {waveform('reverse_loss.pwl')} ]",
        "alter @vvout[pwl] = [ 0 1.2 21u 1.2 71u 0.6 ]",
        "tran 10n 71u 0 0.2u",
        "let reverse = v(current)",
        block(DECK, "SUPPLY LOSS"),
        "dc vvin 1.98 1.62 -0.01",
        f"let rev = v({'nowhere' if missing == 'quiet' else 'quiet'})",
        block(DECK, "QUIET"),
        block(DECK, "FIGURES"),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def test_known_dip_figures(tmp_path):
    status, figures, log = run(reverse_deck(), tmp_path)
    assert status == 0, log
    assert figures["reverse_lo_162_ma"] == pytest.approx(0.4, abs=1e-4)
    assert figures["reverse_hi_162_ma"] == pytest.approx(0.3, abs=1e-4)
    assert figures["reverse_lo_198_ma"] == pytest.approx(0.9, abs=1e-4)
    assert figures["reverse_ma"] == pytest.approx(0.9, abs=1e-4)
    # off at a tenth of the forward current, 20.59 us, against VIN at 1.3 V
    assert figures["off_delay_lo_162_ns"] == pytest.approx(73.87, abs=0.5)
    assert figures["off_delay_hi_198_ns"] == pytest.approx(-103.88, abs=0.5)
    # rev rises at 20.46 us, with VIN at 1.3348 V and at 1.5292 V
    assert figures["trip_min_mv"] == pytest.approx(134.8, abs=0.5)
    assert figures["trip_max_mv"] == pytest.approx(329.2, abs=0.5)
    assert figures["recovery_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["comparator_ua"] == pytest.approx(0.7, abs=1e-6)
    assert figures["loss_reverse_ma"] == pytest.approx(1500, abs=0.1)
    assert figures["loss_vout_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["rev_quiet_v"] == pytest.approx(0.04, abs=1e-6)


def test_worst_peak_in_either_order(tmp_path):
    cases = ((1.62, LIGHT, "reverse_light_large.pwl"), (1.62, HEAVY, "reverse_heavy_small.pwl"),
             (1.98, LIGHT, "reverse_light_small.pwl"), (1.98, HEAVY, "reverse_heavy_small.pwl"))
    status, figures, log = run(reverse_deck(cases), tmp_path)
    assert status == 0, log
    assert figures["reverse_lo_162_ma"] == pytest.approx(0.9, abs=1e-4)
    assert figures["reverse_lo_198_ma"] == pytest.approx(0.4, abs=1e-4)
    assert figures["reverse_ma"] == pytest.approx(0.9, abs=1e-4)


def test_forward_current_is_not_a_peak(tmp_path):
    cases = tuple((start, HEAVY, "reverse_heavy_small.pwl") for start in (1.62, 1.62, 1.98, 1.98))
    status, figures, log = run(reverse_deck(cases), tmp_path)
    assert status == 0, log
    assert figures["reverse_ma"] == pytest.approx(0.3, abs=1e-4)


def test_light_wave_at_heavy_load_fails(tmp_path):
    cases = ((1.62, LIGHT, "reverse_light_small.pwl"), (1.62, HEAVY, "reverse_light_small.pwl")) + CASES[2:]
    status, figures, log = run(reverse_deck(cases), tmp_path)
    assert status != 0
    assert "does not carry the load" in log
    assert "reverse_ma" not in figures


def test_latched_output_fails(tmp_path):
    status, figures, log = run(reverse_deck(vout="reverse_vout_latched.pwl"), tmp_path)
    assert status != 0
    assert "not back within 1.5 %" in log
    assert "reverse_ma" not in figures


def test_missing_current_in_a_later_case_fails(tmp_path):
    status, figures, log = run(reverse_deck(missing=1), tmp_path)
    assert status != 0
    assert "no current or VOUT reading" in log
    assert "reverse_ma" not in figures


def test_missing_rev_in_the_supply_sweep_fails(tmp_path):
    status, figures, log = run(reverse_deck(missing="quiet"), tmp_path)
    assert status != 0
    assert "no rev reading" in log
    assert "rev_quiet_v" not in figures
