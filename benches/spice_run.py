import re
import subprocess
from pathlib import Path


def run(text, folder, name):
    """Writes the deck as NAME.sp in folder, runs ngspice on it in batch, keeps its output as
    NAME.log, and raises if ngspice exits non-zero or prints an error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}, {errors[:3]}")
    return output
