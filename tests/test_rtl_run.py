import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import ctrl_table  # noqa: E402
import run_rtl  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "fb_sel_without_tm_out.patch"


# FIGURE PARSER
def test_both_figures_are_read():
    text = "mismatch: fb_sel = 1, want 0\nchecks = 1984\nfailures = 3\n$finish called\n"
    assert run_rtl.parse_figures(text, ("checks", "failures")) == {"checks": 1984, "failures": 3}


def test_missing_figure_fails():
    with pytest.raises(run_rtl.BenchError, match="no figure failures"):
        run_rtl.parse_figures("checks = 1984\n", ("checks", "failures"))


@pytest.mark.parametrize("value", ["x", "1.5", "-1", "", "3 errors"])
def test_garbled_figure_fails(value):
    with pytest.raises(run_rtl.BenchError, match="garbled"):
        run_rtl.parse_figures(f"checks = 1984\nfailures = {value}\n", ("checks", "failures"))


def test_figure_printed_twice_fails():
    with pytest.raises(run_rtl.BenchError, match="twice"):
        run_rtl.parse_figures("failures = 0\nfailures = 2\n", ("failures",))


# TABLE READER
def table_lines():
    return (ROOT / ctrl_table.TABLE).read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_known_rows():
    table = ctrl_table.read_table(ROOT / ctrl_table.TABLE)
    assert table[0b10010] == {"fb_sel": 1, "fb_tap": 0, "out_tap": 0, "pre_tap": 1, "load_on": 0}
    assert table[0b10011] == {"fb_sel": 1, "fb_tap": 1, "out_tap": 0, "pre_tap": 0, "load_on": 0}
    assert table[0b01110] == {"fb_sel": 0, "fb_tap": 0, "out_tap": 1, "pre_tap": 0, "load_on": 1}
    assert not any(any(table[code].values()) for code in table if not code & 0b00010)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "codes missing: 11111"),
    (lambda lines: lines[:5] + ["0,0,1,0,0,0,0,0,0,2"] + lines[6:], "not ten 0/1"),
    (lambda lines: lines[:5] + ["0,0,1,0,0,0,0,0,0"] + lines[6:], "not ten 0/1"),
    (lambda lines: lines[:2] + [lines[1]] + lines[3:], "given twice"),
    (lambda lines: [lines[0].replace("tm_fb,tm_out", "tm_out,tm_fb")] + lines[1:], "header"),
    (lambda lines: lines[:3] + [""] + lines[3:], "empty line"),
])
def test_broken_table_fails(tmp_path, edit, message):
    with pytest.raises(ctrl_table.TableError, match=message):
        ctrl_table.read_table(write(tmp_path, edit(table_lines())))


# WHOLE BENCH ON A COPY
def copy_project(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb", "tests/cases"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def run_copy(copy, environment=None):
    result = subprocess.run([sys.executable, str(copy / "tb" / "run_rtl.py"), "--out", str(copy / "out")],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return result.returncode, figures


def test_rtl_meets_the_table(tmp_path):
    assert run_copy(copy_project(tmp_path)) == (0, {"failures": 0, "reset_unknown": 0})


def test_planted_fault_fails_the_bench(tmp_path):
    copy = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    code, figures = run_copy(copy)
    assert code == 0
    assert figures["failures"] > 0


def test_ungated_output_is_caught_by_the_reset_test(tmp_path):
    copy = copy_project(tmp_path)
    rtl = copy / "rtl" / "ldo_test_ctrl.sv"
    text = rtl.read_text()
    assert "assign load_on = tm_load & bias_ok;" in text
    rtl.write_text(text.replace("assign load_on = tm_load & bias_ok;", "assign load_on = tm_load;"))
    code, figures = run_copy(copy)
    assert code == 0
    assert figures["reset_unknown"] > 0


def test_compile_error_fails(tmp_path):
    copy = copy_project(tmp_path)
    rtl = copy / "rtl" / "ldo_test_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    assert run_copy(copy) == (1, {})


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    assert run_copy(copy_project(tmp_path), environment) == (1, {})


def test_missing_table_fails(tmp_path):
    copy = copy_project(tmp_path)
    (copy / ctrl_table.TABLE).unlink()
    assert run_copy(copy) == (1, {})
