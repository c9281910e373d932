#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tb"))
import ctrl_table  # noqa: E402

RTL = ROOT / "rtl" / "ldo_test_ctrl.sv"
TABLE_BENCH = ROOT / "tb" / "ldo_test_ctrl_tb.sv"
RESET_BENCH = ROOT / "tb" / "ldo_test_ctrl_reset_tb.sv"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
TABLE_CHECKS = 32 * 31 * 2
RESET_CASES = 4 ** 4
# a hang guard only: either bench finishes in about a second
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Return {name: int} for each name printed exactly once as 'name = N', or raise BenchError."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled figure {name}: {value!r}")
        if name in found:
            raise BenchError(f"figure {name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the simulation output")
    return found


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"tool missing: {error.filename}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"timed out after {TIMEOUT_S} s: {' '.join(command)}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"exit {result.returncode} from {' '.join(command)} (log {log})")
    return result.stdout


def design_sources(netlist):
    if netlist is None:
        return [], [str(RTL)]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the cell models can't be found")
    models = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [models / name for name in CELL_MODELS] + [Path(netlist)]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing {source}")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], [str(source) for source in sources]


def simulate(bench, name, defines, sources, out, plusargs=()):
    image = out / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(image), str(bench), *sources], out / f"{name}_compile.log", out)
    return run(["vvp", "-n", str(image), *plusargs], out / f"{name}.log", out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", help="gate-level netlist to simulate with the kit's cell models in place of the RTL")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else a new temporary folder)")
    args = parser.parse_args(argv)

    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rtl_"))
    out.mkdir(parents=True, exist_ok=True)
    try:
        table = ctrl_table.read_table(ROOT / ctrl_table.TABLE)
        memory = out / "test_ctrl_table.mem"
        ctrl_table.write_memory(table, memory, ctrl_table.TABLE)
        defines, sources = design_sources(args.netlist)

        text = simulate(TABLE_BENCH, "table", defines, sources, out, [f"+table={memory}"])
        table_figures = parse_figures(text, ("checks", "failures"))
        if table_figures["checks"] != TABLE_CHECKS:
            raise BenchError(f"table bench made {table_figures['checks']} checks, not {TABLE_CHECKS}")

        text = simulate(RESET_BENCH, "reset", defines, sources, out)
        reset_figures = parse_figures(text, ("cases", "reset_unknown"))
        if reset_figures["cases"] != RESET_CASES:
            raise BenchError(f"reset bench ran {reset_figures['cases']} cases, not {RESET_CASES}")
    except (BenchError, ctrl_table.TableError, OSError) as error:
        print(f"run_rtl: {error}", file=sys.stderr)
        return 1

    print(f"{args.prefix}failures = {table_figures['failures']}")
    print(f"{args.prefix}reset_unknown = {reset_figures['reset_unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
