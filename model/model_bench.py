#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ldo_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
HANG_GUARD_S = 600

# DECK OUTPUTS
SWING_POINTS = 5
POINTS = 9
MIDRANGE_FIGURES = ("ea_mid_v", "vos_mid_v", "r_upper_ohm", "r_lower_ohm", "ratio_error", "leak_a_mid")
POINT_FIGURES = ("iload_a", "ea_v", "a_ea", "a_buf", "gm_pass_s", "g_out_s")
BLOCK_FIGURES = (
    *MIDRANGE_FIGURES,
    "vos_v_lo", "vfb_v_lo", "ea_v_lo", "ipass_a_lo", "leak_a_lo",
    "vos_v_hi", "vfb_v_hi", "ea_v_hi", "ipass_a_hi", "leak_a_hi",
    *(f"{name}_s{point}" for point in range(SWING_POINTS) for name in ("ea_v", "a_ea")),
    *(f"{name}_p{point}" for point in range(POINTS) for name in POINT_FIGURES),
    "blocks_done",
)
NOISE_FIGURES = ("noise_ea_v_lo", "noise_ipass_a_lo", "noise_ea_v_hi", "noise_ipass_a_hi")
REGULATOR_FIGURES = ("error_v_lo", "error_v_hi", "worst_error_v", "vos_v_lo", "vos_v_hi", "ea_v_lo", "ea_v_hi")
LOOP_COLUMNS = ("a_ea_re", "a_ea_im", "gm_loop_re", "gm_loop_im")
NOISE_COLUMNS = ("inoise_spectrum",)
CORNER = ("VREF", "RREF", "COUT", "ESR_LO", "ILOAD_LO", "ILOAD_HI", "TEMP")

# ngspice goes on after most of these, so the log is searched for them
FAILURES = re.compile(r"\bError\b|stepping failed|[Tt]ransient op|no such (vector|variable)|checkvalid"
                      r"|[Ss]ingular matrix|[Tt]imestep too small|iteration limit")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# PARSERS

def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}: {text!r} is not finite")
    return value


def read_figures(text, names):
    """The 'name = value' lines of a deck's log for the given names; fails on a missing, repeated or garbled one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = number(name, match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no value for " + ", ".join(missing))
    return found


def read_table(text, columns):
    """A wrdata table with its vector names: frequency and the given columns, over a rising grid."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines:
        raise BenchError("empty table")
    header = lines[0]
    if header != ["frequency", *columns]:
        raise BenchError(f"table columns {header}, not frequency and {list(columns)}")
    rows = []
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"table line {index} has {len(fields)} fields, not {len(header)}")
        rows.append([number(f"table line {index}", field) for field in fields])
    if len(rows) < 2:
        raise BenchError("table has fewer than two points")
    frequency = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BenchError("table frequencies do not rise")
    return {name: tuple(row[column] for row in rows) for column, name in enumerate(header)}


def check_log(name, text):
    for line in text.splitlines():
        if FAILURES.search(line) and not line.startswith("Circuit:"):
            raise BenchError(f"{name}: {line.strip()}")


# SIMULATION

def corner():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") + tuple("SIGNOFF_" + key for key in CORNER):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        values[key] = os.environ[key]
    for key in CORNER:
        values[key] = number("SIGNOFF_" + key, values["SIGNOFF_" + key])
    return values


def kit_spinit(header):
    """The kit's ngspice init, found beside the model files that the header includes."""
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".include") and "/libs.tech/" in line:
            path = Path(line.split()[1].split("/libs.tech/")[0]) / "libs.tech" / "ngspice" / "spinit"
            if path.is_file():
                return path
            raise BenchError(f"no kit spinit at {path}")
    raise BenchError(f"{header} includes no kit model file")


def render(deck, run, substitutions):
    text = (DECKS / deck).read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in re.sub(r"@\w+\[", "", text):
        raise BenchError(f"{deck}: a placeholder is left")
    path = run / deck
    path.write_text(text)
    return path


def simulate(deck, run, substitutions):
    path = render(deck, run, substitutions)
    log = run / (path.stem + ".log")
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=HANG_GUARD_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck}: no result within {HANG_GUARD_S} s") from None
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"{deck}: ngspice exit {result.returncode}\n{tail}")
    check_log(deck, text)
    return text


# MODEL INPUTS

def point_values(blocks, name, kind="p", count=POINTS):
    return tuple(blocks[f"{name}_{kind}{point}"] for point in range(count))


def error_parameters(values, blocks):
    return ldo_model.ErrorParameters(
        vref=values["VREF"], ratio_error=blocks["ratio_error"], r_upper=blocks["r_upper_ohm"],
        r_lower=blocks["r_lower_ohm"], offset=blocks["vos_mid_v"], leak=blocks["leak_a_lo"],
        swing_ea=point_values(blocks, "ea_v", "s", SWING_POINTS),
        swing_gain=point_values(blocks, "a_ea", "s", SWING_POINTS),
        load_current=point_values(blocks, "iload_a"), ea_out=point_values(blocks, "ea_v"),
        stage_gain=point_values(blocks, "a_ea"), buffer_gain=point_values(blocks, "a_buf"),
        pass_gm=point_values(blocks, "gm_pass_s"), out_conductance=point_values(blocks, "g_out_s"),
    )


def check_load_points(values, parameters):
    """The load points must run from iload_lo to iload_hi."""
    for current, wanted in ((parameters.load_current[0], values["ILOAD_LO"]),
                            (parameters.load_current[-1], values["ILOAD_HI"])):
        if not math.isclose(current, wanted, rel_tol=2e-3):
            raise BenchError(f"a load point carries {current} A, not {wanted} A")


def noise_parameters(values, blocks, loop, noise, load):
    point = 0 if load == "lo" else POINTS - 1
    if any(not math.isclose(a, b, rel_tol=1e-6) for a, b in zip(loop["frequency"], noise["frequency"])) \
            or len(loop["frequency"]) != len(noise["frequency"]):
        raise BenchError(f"loop and noise grids differ at the {load} load")
    return ldo_model.NoiseParameters(
        frequency=loop["frequency"], stage_noise=noise["inoise_spectrum"],
        stage_gain=ldo_model.complex_values(loop["a_ea_re"], loop["a_ea_im"]),
        transconductance=ldo_model.complex_values(loop["gm_loop_re"], loop["gm_loop_im"]),
        ratio_error=blocks["ratio_error"], r_upper=blocks["r_upper_ohm"], r_lower=blocks["r_lower_ohm"],
        out_conductance=blocks[f"g_out_s_p{point}"], rref=values["RREF"], cout=values["COUT"],
        esr=values["ESR_LO"], temp=values["TEMP"],
    )


def check_noise_point(blocks, noise, load):
    """The noise deck must sit where the block deck found the load point."""
    if abs(noise[f"noise_ea_v_{load}"] - blocks[f"ea_v_{load}"]) > 2e-3:
        raise BenchError(f"noise deck's ea_out {noise[f'noise_ea_v_{load}']} V is not the {load} load's "
                         f"{blocks[f'ea_v_{load}']} V")
    if not math.isclose(noise[f"noise_ipass_a_{load}"], blocks[f"ipass_a_{load}"], rel_tol=0.01):
        raise BenchError(f"noise deck's pass current {noise[f'noise_ipass_a_{load}']} A is not the {load} load's")


# BENCH

def evaluate(values, blocks, loops, noise_figures, spectra, regulator):
    """The model's figures against the whole regulator's, from the decks' parsed outputs."""
    for load in ("lo", "hi"):
        check_noise_point(blocks, noise_figures, load)
    parameters = error_parameters(values, blocks)
    check_load_points(values, parameters)

    model_errors = ldo_model.errors(parameters)
    transistor_errors = (regulator["error_v_lo"], regulator["error_v_hi"])
    target = 2 * values["VREF"]
    total_model = ldo_model.total_error_pct(parameters)
    total_transistor = 100 * regulator["worst_error_v"] / target
    agree = max(ldo_model.agreement_pct(model_errors, transistor_errors, values["VREF"]),
                abs(total_model - total_transistor))
    noise = {load: ldo_model.noise_uvrms(noise_parameters(values, blocks, loops[load], spectra[load], load))
             for load in ("lo", "hi")}

    return {
        "agree_pct": agree,
        "total_error_pct": total_model,
        "noise_uvrms": max(noise.values()),
        "transistor_error_pct": total_transistor,
        "model_error_lo_pct": 100 * model_errors[0] / target,
        "model_error_hi_pct": 100 * model_errors[1] / target,
        "transistor_error_lo_pct": 100 * transistor_errors[0] / target,
        "transistor_error_hi_pct": 100 * transistor_errors[1] / target,
        "offset_mv": 1e3 * parameters.offset,
        "ratio_error_pct": 100 * parameters.ratio_error,
        "leak_na": 1e9 * parameters.leak,
        "input_lo_mv": 1e3 * ldo_model.input_light(parameters),
        "transistor_input_lo_mv": 1e3 * regulator["vos_v_lo"],
        "swing_mv": 1e3 * (ldo_model.input_light(parameters) - parameters.offset),
        "load_drop_mv": 1e3 * ldo_model.load_drop(parameters),
        "load_reg_mv_per_a": ldo_model.load_regulation_mv_per_a(parameters),
        "loop_gain_lo_db": ldo_model.loop_gain_db(parameters, 0),
        "loop_gain_hi_db": ldo_model.loop_gain_db(parameters, POINTS - 1),
        "noise_lo_uvrms": noise["lo"],
        "noise_hi_uvrms": noise["hi"],
    }


def prepare():
    values = corner()
    run = Path(values["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_spinit(values["SIGNOFF_HEADER"]), run / ".spiceinit")
    common = {"HEADER": values["SIGNOFF_HEADER"], "NETLIST": values["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "ILOAD_LO": values["ILOAD_LO"], "ILOAD_HI": values["ILOAD_HI"]}
    return values, run, common


def run_midrange():
    """The divider and the stage's offset at the mid-range point, for the mismatch sweep."""
    values, run, common = prepare()
    blocks = read_figures(simulate("blocks.sp", run, {**common, "MIDRANGE_ONLY": "quit 0"}), MIDRANGE_FIGURES)
    return {
        "offset_mv": 1e3 * blocks["vos_mid_v"],
        "ratio_error_pct": 100 * blocks["ratio_error"],
        "leak_na": 1e9 * blocks["leak_a_mid"],
        "r_upper_kohm": 1e-3 * blocks["r_upper_ohm"],
    }


def run_bench():
    values, run, common = prepare()

    # blocks
    blocks = read_figures(simulate("blocks.sp", run, {**common, "MIDRANGE_ONLY": ""}), BLOCK_FIGURES)
    loops = {load: read_table((run / f"loop_{load}").read_text(), LOOP_COLUMNS) for load in ("lo", "hi")}
    levels = {f"LEVEL_{load.upper()}": f"{blocks[f'vfb_v_{load}'] - blocks[f'ea_v_{load}']:.6f}"
              for load in ("lo", "hi")}
    noise_figures = read_figures(simulate("noise.sp", run, {**common, **levels}), NOISE_FIGURES)
    spectra = {load: read_table((run / f"noise_{load}").read_text(), NOISE_COLUMNS) for load in ("lo", "hi")}

    # whole regulator
    regulator = read_figures(simulate("regulator.sp", run, common), REGULATOR_FIGURES)

    return evaluate(values, blocks, loops, noise_figures, spectra, regulator)


def main(arguments):
    if arguments not in ([], ["--midrange"]):
        print("usage: model_bench.py [--midrange]", file=sys.stderr)
        return 2
    try:
        figures = run_midrange() if arguments else run_bench()
    except (BenchError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
