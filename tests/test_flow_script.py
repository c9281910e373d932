import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.sh"
TOOLS = ("bash", "dirname", "make", "yosys", "openroad", "klayout", "iverilog", "vvp", "python3")


def tool_folder(tmp_path, leave_out):
    """A PATH folder holding every tool the script calls, except one."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        if tool == leave_out:
            continue
        found = shutil.which(tool)
        if found is None:
            pytest.fail(f"{tool} is not on PATH")
        (folder / tool).symlink_to(found)
    return folder


def run_script(tmp_path, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), **changes)
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("tool", ["openroad", "yosys", "make", "iverilog"])
def test_missing_tool_fails(tmp_path, tool):
    result = run_script(tmp_path, PATH=str(tool_folder(tmp_path, tool)))
    assert result.returncode != 0
    assert f"{tool} is not on PATH" in result.stderr
    assert result.stdout == ""


def test_missing_flow_fails(tmp_path):
    result = run_script(tmp_path, FLOW_HOME=str(tmp_path / "nowhere"))
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert result.stdout == ""
