import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def block(deck, label):
    """Return the lines from the comment `* LABEL` to `* END OF LABEL` in a bench deck."""
    lines = (ROOT / deck).read_text().splitlines()
    marks = [i for i, line in enumerate(lines) if line.strip() in (f"* {label}", f"* END OF {label}")]
    if len(marks) != 2:
        raise ValueError(f"{deck}: expected one '* {label}' and one '* END OF {label}' line")
    return "\n".join(lines[marks[0] : marks[1] + 1])


def waveform(name):
    """Return the time and value pairs of a case file as the body of an ngspice PWL."""
    points = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            time, value = line.split()
            points.append(f"{float(time):.9g} {float(value):.9g}")
    if len(points) < 2:
        raise ValueError(f"{name}: fewer than two points")
    return " ".join(points)


def run(deck_text, folder):
    """Run a deck in ngspice batch mode, in the kit's compatibility mode as signoff does."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result.returncode, figures, result.stdout + result.stderr
