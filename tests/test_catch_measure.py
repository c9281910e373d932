import pytest

from deck_blocks import block, run

DECK = "benches/catch.sp"

# Level-1 devices in the kit's wrapper names, so the deck's device probes find a known current:
# 50 uA/V2 times the overdrive squared, in saturation.
HIERARCHY = """
.model nfixed nmos level=1 vto=0.5 kp=1e-4 lambda=0
.model pfixed pmos level=1 vto=-0.5 kp=1e-4 lambda=0
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nfixed w=1u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b pfixed w=1u l=1u
.ends
.subckt catch vin diode_gate source_gate
vdrive drive 0 pwl(0 0.6 350u 0.6 360u 0.7 370u 0.6 400u 0.6)
{SINK} vin drive 0 0 sky130_fd_pr__nfet_01v8
xref_diode 0 diode_gate vin vin sky130_fd_pr__pfet_01v8
xref_source 0 source_gate vin vin sky130_fd_pr__pfet_01v8
.ends
.subckt reg vin
vok bias_ok 0 1.8
vdiode diode_gate 0 1.1
vsource source_gate 0 1.2
xcatch vin diode_gate source_gate catch
.ends
.subckt top vin
xreg vin reg
.ends
"""


def idle_deck(sink="xsink"):
    lines = [
        "catch idle measurement on known device currents",
        HIERARCHY.replace("{SINK}", sink),
        "vvin vin 0 1.8",
        "xdut vin top",
        ".control",
        "set num_threads=1",
        "save v(xdut.xreg.xcatch.drive) @m.xdut.xreg.xcatch.xsink.msky130_fd_pr__nfet_01v8[id]"
        " @m.xdut.xreg.xcatch.xref_diode.msky130_fd_pr__pfet_01v8[id]"
        " @m.xdut.xreg.xcatch.xref_source.msky130_fd_pr__pfet_01v8[id]",
        "tran 1u 400u 0 1u",
        block(DECK, "IDLE"),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def test_known_currents(tmp_path):
    status, figures, log = run(idle_deck(), tmp_path)
    assert status == 0, log
    # 0.1 V of overdrive for 0.5 uA, and the 0.2 V pulse for 2 uA is the peak
    assert figures["idle_ua"] == pytest.approx(2.0, rel=0.01)
    # 0.2 V of overdrive on the diode, 0.1 V on the source
    assert figures["standing_ua"] == pytest.approx(2.5, rel=0.01)
    assert figures["drive_peak_v"] == pytest.approx(0.7, abs=1e-3)


def test_missing_sink_fails(tmp_path):
    status, figures, log = run(idle_deck(sink="xother"), tmp_path)
    assert status != 0
    assert "idle_ua" not in figures
