# ============================================================================
# spice.py : ngspice runs of the command benches
# ============================================================================

import os
import re
import subprocess

from .tables import MeasurementError

TROUBLE = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted"
                     r"|.*singular matrix|.*no such vector|.*not found")


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def run_ngspice(folder, name, text, init=None):
    """Run one deck in batch mode and fail on any error that ngspice reports.

    init, when given, is written to the folder's .spiceinit first.
    """
    if init is not None:
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    trouble = [line for line in output.splitlines() if TROUBLE.match(line)]
    if done.returncode != 0 or trouble:
        raise MeasurementError(f"ngspice failed on {name}.sp: {(trouble or ['exit ' + str(done.returncode)])[0][:160]}")


def code_lines(code, vdd):
    """alter lines that put a code on the fixture's sources vd0 to vd5."""
    return [f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]


def wrdata(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {' '.join(vectors)}"]
