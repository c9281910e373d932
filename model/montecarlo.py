#!/usr/bin/env python3
import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ldo_model  # noqa: E402
from model_bench import BenchError, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
CORNER = "tt"
LIMIT_PCT = 1.5
BLOCK_SAMPLES = 200
MODEL_SAMPLES = 20
BLOCK_FIGURES = ("offset_mv", "ratio_error_pct", "leak_na", "r_upper_kohm")
NOMINAL_FIGURES = ("swing_mv", "load_drop_mv")
TRANSISTOR_FIGURES = ("transistor_error_lo_pct", "transistor_error_hi_pct")


def corner_vref(limits):
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if corner.get("name") == CORNER:
            return float(corner["params"]["vref"])
    raise BenchError(f"no corner {CORNER} in {limits}")


def sample_logs(folder, bench, count):
    """command.log of every mismatch sample of one signoff sim run, by sample number."""
    base = Path(folder) / "spec" / bench
    found = {}
    for path in base.glob(f"{CORNER}_sample_*"):
        number = path.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise BenchError(f"unexpected run folder {path}")
        found[int(number)] = path / "command.log"
    if sorted(found) != list(range(1, count + 1)):
        raise BenchError(f"{base}: samples {sorted(found)[:3]}... are not 1 to {count}")
    return {sample: found[sample].read_text() for sample in sorted(found)}


def model_error_pct(vref, block, nominal):
    """Worst signed error of one block sample, with the nominal sample's swing and load drop."""
    vfb = vref + 1e-3 * (block["offset_mv"] + nominal["swing_mv"])
    vout = ldo_model.divider_output(vfb, 1e-2 * block["ratio_error_pct"], 1e3 * block["r_upper_kohm"],
                                    1e-9 * block["leak_na"])
    error_lo = vout - 2 * vref
    error_hi = error_lo - 1e-3 * nominal["load_drop_mv"]
    return 100 * ldo_model.worst_error(error_lo, error_hi) / (2 * vref)


def summary(errors):
    mean = statistics.fmean(errors)
    sigma = statistics.stdev(errors)
    return {
        "mean_pct": mean,
        "sigma_pct": sigma,
        "four_sigma_pct": abs(mean) + 4 * sigma,
        "worst_pct": max(abs(error) for error in errors),
        "over_limit": sum(abs(error) > LIMIT_PCT for error in errors),
        "count": len(errors),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder holding the blocks and model runs of signoff sim")
    folder = Path(parser.parse_args().folder)
    try:
        vref = corner_vref(LIMITS)
        blocks = {sample: read_figures(text, BLOCK_FIGURES)
                  for sample, text in sample_logs(folder / "blocks", "midrange", BLOCK_SAMPLES).items()}
        nominal = read_figures((folder / "model" / "spec" / "model" / CORNER / "command.log").read_text(),
                               NOMINAL_FIGURES)
        transistors = {sample: read_figures(text, TRANSISTOR_FIGURES)
                       for sample, text in sample_logs(folder / "model", "model", MODEL_SAMPLES).items()}
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    model = {sample: model_error_pct(vref, block, nominal) for sample, block in blocks.items()}
    transistor = {sample: ldo_model.worst_error(figures["transistor_error_lo_pct"], figures["transistor_error_hi_pct"])
                  for sample, figures in transistors.items()}

    with open(folder / "errors.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["source", "corner", "sample", "error_pct"])
        for source, errors in (("model", model), ("transistor", transistor)):
            for sample, error in errors.items():
                writer.writerow([source, CORNER, sample, f"{error:.6g}"])

    spreads = {
        "offset_sigma_mv": statistics.stdev(block["offset_mv"] for block in blocks.values()),
        "ratio_sigma_pct": statistics.stdev(block["ratio_error_pct"] for block in blocks.values()),
    }
    for name, value in spreads.items():
        print(f"{name} = {value:.4g}")
    for source, errors in (("model", model), ("transistor", transistor)):
        for name, value in summary(list(errors.values())).items():
            print(f"{source}_{name} = {value:.4g}" if isinstance(value, float) else f"{source}_{name} = {value}")
    four_sigma = summary(list(model.values()))["four_sigma_pct"]
    within = math.isfinite(four_sigma) and four_sigma <= LIMIT_PCT
    print(f"limit_pct = {LIMIT_PCT}")
    print(f"four_sigma_within_limit = {int(within)}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
