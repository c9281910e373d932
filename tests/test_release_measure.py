import pytest

from deck_blocks import block, run, waveform

DECK = "benches/release.sp"


def release_deck(cases, nodes=("vout", "xdut.xreg.ea_out", "xdut.xreg.xea.czb")):
    """Each case is a VOUT file, ea_out before the re-step and the least czb; the last two cases re-step."""
    vout, ea_out, czb = nodes
    lines = [
        "release measurement on known waveforms",
        f"vvout {vout} 0 pwl(0 1.2 1 1.2)",
        f"vea {ea_out} 0 pwl(0 0.65 1 0.65)",
        f"vczb {czb} 0 pwl(0 0 1 0)",
        ".csparam esr1=0.01",
        ".csparam esr2=0.2",
        ".control",
        "set num_threads=1",
        block(DECK, "PRESETS"),
        "tran 1u 100u 0 1u",
        block(DECK, "NO-LOAD LEVEL"),
    ]
    for index, (case, ea_before, czb_low) in enumerate(cases):
        lines += [
            f"let k = {index}",
            f"let rset = esrs[{index % 2}]",
            f"alter @vvout[pwl] = [ {waveform(case)} ]",
            f"alter @vea[pwl] = [ 0 0.3 1000e-6 {ea_before} 1020e-6 {ea_before} 1030e-6 1.0 1 1.0 ]",
            f"alter @vczb[pwl] = [ 0 0 30e-6 {czb_low} 300e-6 0 1 0 ]",
            "tran 0.1u 1220u 0 1u",
            block(DECK, "RELEASE"),
        ]
        if index >= 2:
            lines.append(block(DECK, "RESTEP"))
    lines += [block(DECK, "FIGURES"), ".endc", ".end", ""]
    return "\n".join(lines)


RINGING_FIRST = [
    ("release_ringing.pwl", 0.60, -0.25),
    ("release_plain.pwl", 0.62, -0.2),
    ("release_ringing.pwl", 0.60, -0.2),
    ("release_plain.pwl", 0.62, -0.2),
]


def test_worst_release_and_restep(tmp_path):
    status, figures, log = run(release_deck(RINGING_FIRST), tmp_path)
    assert status == 0, log
    assert figures["overshoot_mv"] == pytest.approx(17, abs=0.05)
    assert figures["restep_undershoot_mv"] == pytest.approx(25, abs=0.05)
    assert figures["restep_ea_gap_mv"] == pytest.approx(50, abs=0.05)
    assert figures["band_crossings"] == 6
    assert figures["czb_min_v"] == pytest.approx(-0.25, abs=1e-3)


def test_worst_comes_last(tmp_path):
    cases = [
        ("release_plain.pwl", 0.62, -0.2),
        ("release_ringing.pwl", 0.60, -0.2),
        ("release_plain.pwl", 0.62, -0.2),
        ("release_ringing.pwl", 0.60, -0.3),
    ]
    status, figures, log = run(release_deck(cases), tmp_path)
    assert status == 0, log
    assert figures["overshoot_mv"] == pytest.approx(17, abs=0.05)
    assert figures["restep_undershoot_mv"] == pytest.approx(25, abs=0.05)
    assert figures["restep_ea_gap_mv"] == pytest.approx(50, abs=0.05)
    assert figures["band_crossings"] == 6
    assert figures["czb_min_v"] == pytest.approx(-0.3, abs=1e-3)


def test_plain_restep_from_its_own_level(tmp_path):
    cases = [("release_plain.pwl", 0.62, -0.2)] * 4
    status, figures, log = run(release_deck(cases), tmp_path)
    assert status == 0, log
    # the dip is taken from 1.2003 V, the level just before the step, not from the level before the release
    assert figures["overshoot_mv"] == pytest.approx(12, abs=0.05)
    assert figures["restep_undershoot_mv"] == pytest.approx(18, abs=0.05)
    assert figures["restep_ea_gap_mv"] == pytest.approx(30, abs=0.05)
    assert figures["band_crossings"] == 2


def test_missing_czb_fails(tmp_path):
    deck = release_deck(RINGING_FIRST, nodes=("vout", "xdut.xreg.ea_out", "nowhere"))
    status, figures, log = run(deck, tmp_path)
    assert status != 0
    assert "overshoot_mv" not in figures


def test_missing_ea_out_fails(tmp_path):
    deck = release_deck(RINGING_FIRST, nodes=("vout", "nowhere", "xdut.xreg.xea.czb"))
    status, figures, log = run(deck, tmp_path)
    assert status != 0
    assert "restep_undershoot_mv" not in figures
