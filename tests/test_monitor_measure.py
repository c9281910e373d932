import pytest

from deck_blocks import block, run, waveform

BROWNOUT = "benches/brownout.sp"
MONITOR = "benches/monitor.sp"


def edge_deck(supply, ok, stop="8e-3", bind_ok=True):
    lines = [
        "edge count on known bias_ok waveforms",
        f"vsupply supply 0 pwl({waveform(supply)})",
        f"vok okpin 0 pwl({waveform(ok)})",
        ".control",
        "set num_threads=1",
        f"tran 1u {stop} 0 5u",
        "let supply = v(supply)",
    ]
    if bind_ok:
        lines.append("let ok = v(okpin)")
    lines += [block(BROWNOUT, "EDGE COUNT"), 'echo "falls = $&falls"', 'echo "rises = $&rises"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize(
    "supply, ok, falls, rises",
    [
        ("monitor_dip_supply.pwl", "monitor_ok_steady.pwl", 0, 0),
        ("monitor_dip_supply.pwl", "monitor_ok_once.pwl", 1, 1),
        ("monitor_dip_supply.pwl", "monitor_ok_several.pwl", 3, 3),
        ("monitor_ripple_supply.pwl", "monitor_ripple_ok.pwl", 1, 2),
    ],
)
def test_edge_count(tmp_path, supply, ok, falls, rises):
    stop = "4e-3" if "ripple" in supply else "8e-3"
    status, figures, log = run(edge_deck(supply, ok, stop), tmp_path)
    assert status == 0, log
    assert figures["falls"] == falls
    assert figures["rises"] == rises


def test_edge_count_without_waveform_fails(tmp_path):
    status, figures, log = run(edge_deck("monitor_dip_supply.pwl", "monitor_ok_once.pwl", bind_ok=False), tmp_path)
    assert status != 0
    assert "no bias_ok waveform" in log
    assert "falls" not in figures


def figures_deck(falls, rises):
    def vector(name, values):
        return [f"let {name} = vector(12)"] + [f"let {name}[{i}] = {value}" for i, value in enumerate(values)]

    lines = ["edge figures on known counts", "vdummy dummy 0 1", "rdummy dummy 0 1", ".control", "set num_threads=1", "op"]
    lines += vector("case_falls", falls) + vector("case_rises", rises)
    lines += [block(BROWNOUT, "FIGURES"), ".endc", ".end", ""]
    return "\n".join(lines)


def test_figures_take_the_worst_judged_case(tmp_path):
    # sag cases 0 to 3, 1 Ohm sag 4 and 5, brown-out cases 6 to 9, 1 Ohm brown-out 10 and 11
    falls = [0, 0, 1, 0, 5, 4, 1, 1, 1, 3, 2, 1]
    rises = [0, 0, 2, 0, 5, 4, 1, 1, 2, 1, 1, 1]
    status, figures, log = run(figures_deck(falls, rises), tmp_path)
    assert status == 0, log
    assert figures["sag_edges"] == 3
    assert figures["brownout_edges"] == 2
    assert figures["sag_edges_1ohm"] == 10
    assert figures["brownout_edges_1ohm"] == 1


def test_figures_in_the_other_order(tmp_path):
    falls = [2, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1]
    rises = [0, 0, 0, 1, 0, 0, 1, 1, 1, 1, 1, 4]
    status, figures, log = run(figures_deck(falls, rises), tmp_path)
    assert status == 0, log
    assert figures["sag_edges"] == 2
    # a missing fall counts as much as an extra one
    assert figures["brownout_edges"] == 1
    assert figures["sag_edges_1ohm"] == 0
    assert figures["brownout_edges_1ohm"] == 3


def test_figures_without_a_case_fail(tmp_path):
    falls = [0, 0, 0, 0, 0, 0, 1, 1, 1, -1, 1, 1]
    rises = [0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    status, figures, log = run(figures_deck(falls, rises), tmp_path)
    assert status != 0
    assert "no edge count" in log
    assert "brownout_edges" not in figures


def threshold_deck(ok, bind_ok=True):
    lines = [
        "thresholds on a known bias_ok waveform",
        f"vsupply supply 0 pwl({waveform('monitor_ramp_supply.pwl')})",
        f"vok okpin 0 pwl({waveform(ok)})",
        ".control",
        "set num_threads=1",
        "tran 1u 3e-3 0 2u",
        "let supply = v(supply)",
    ]
    if bind_ok:
        lines.append("let ok = v(okpin)")
    lines += [block(MONITOR, "THRESHOLDS"), ".endc", ".end", ""]
    return "\n".join(lines)


def test_thresholds(tmp_path):
    status, figures, log = run(threshold_deck("monitor_ramp_ok.pwl"), tmp_path)
    assert status == 0, log
    assert figures["fall_v"] == pytest.approx(1.38, abs=1e-3)
    assert figures["rise_v"] == pytest.approx(1.50, abs=1e-3)
    assert figures["hysteresis_v"] == pytest.approx(0.12, abs=1e-3)


def test_rise_below_fall_gives_a_negative_hysteresis(tmp_path):
    status, figures, log = run(threshold_deck("monitor_ramp_ok_early.pwl"), tmp_path)
    assert status == 0, log
    assert figures["rise_v"] == pytest.approx(1.30, abs=1e-3)
    assert figures["hysteresis_v"] == pytest.approx(-0.08, abs=1e-3)


def test_second_fall_fails(tmp_path):
    status, figures, log = run(threshold_deck("monitor_ramp_ok_twice.pwl"), tmp_path)
    assert status != 0
    assert "fell 2 times" in log
    assert "hysteresis_v" not in figures


def test_thresholds_without_waveform_fail(tmp_path):
    status, figures, log = run(threshold_deck("monitor_ramp_ok.pwl", bind_ok=False), tmp_path)
    assert status != 0
    assert "hysteresis_v" not in figures
