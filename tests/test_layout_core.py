import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ldo_core.py"
sys.path.insert(0, str(SCRIPT.parent))
import ldo_core  # noqa: E402

GRID = 0.005


def draw(folder, **environment):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(folder)], capture_output=True, text=True,
                          env={**os.environ, **environment}, stdin=subprocess.DEVNULL)


# DRAWN CORE

def test_drawn_core_shares_one_centroid(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the core cannot be drawn")
    run = draw(tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "ldo_core.gds").stat().st_size > 0
    for name, value in ldo_core.read_matching(run.stdout).items():
        assert abs(value) <= GRID, f"{name} = {value} um, more than the {GRID} um grid"


def test_wrong_kit_stops_the_drawing(tmp_path):
    run = draw(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert run.returncode != 0
    assert "nokit" in run.stderr
    assert not (tmp_path / "ldo_core.gds").exists()


# CENTROID

def test_centroid_weights_by_area():
    x, y = ldo_core.centroid([(0, 0, 2, 2), (2, 0, 4, 1)])
    assert x == pytest.approx(10 / 6, abs=1e-12)
    assert y == pytest.approx(5 / 6, abs=1e-12)


def test_offset_of_unequal_groups_in_both_orders():
    near, far = [(0, 0, 1, 1)], [(3, 4, 4, 5), (3, 4, 4, 5)]
    assert ldo_core.offset(near, far) == pytest.approx(5.0, abs=1e-12)
    assert ldo_core.offset(far, near) == pytest.approx(5.0, abs=1e-12)
    left, right = [(-3, -1, -1, 1)], [(1, -1, 3, 1)]
    assert ldo_core.offset(left, right) == pytest.approx(4.0, abs=1e-12)


def test_offset_of_mirrored_pairs_is_zero():
    first = [(-5, 1, -4, 2), (4, -2, 5, -1)]
    second = [(4, 1, 5, 2), (-5, -2, -4, -1)]
    assert ldo_core.offset(first, second) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("boxes", [[], [(1, 1, 1, 2)], [(0, 2, 1, 1)]])
def test_centroid_refuses_empty_boxes(boxes):
    with pytest.raises(ValueError):
        ldo_core.centroid(boxes)


# PRINTED FIGURES

def test_read_matching_takes_every_figure():
    text = "pair_offset_um = 0.0000\ndivider_offset_um = 0.0050\ncore_offset_um = 1.25\nwidth_um = 182.555\n"
    assert ldo_core.read_matching(text) == {"pair_offset_um": 0.0, "divider_offset_um": 0.005, "core_offset_um": 1.25}


@pytest.mark.parametrize("text", [
    "",
    "pair_offset_um = 0.0\ndivider_offset_um = 0.0\n",
    "pair_offset_um = 0.0\ndivider_offset_um = zero\ncore_offset_um = 0.0\n",
    "pair_offset_um = 0.0\ndivider_offset_um = nan\ncore_offset_um = 0.0\n",
    "pair_offset_um 0.0\ndivider_offset_um 0.0\ncore_offset_um 0.0\n",
])
def test_read_matching_refuses_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        ldo_core.read_matching(text)

