#!/usr/bin/env python3
# ============================================================================
# trim.py : offset code search on the transistor TIA
# ============================================================================
#
# The search below stands in for the calibration logic, which runs against
# the model. It is the same successive approximation with the seventh step,
# fed with the density that the transistor DC output implies.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from isasigma.measure import full_scale, null_current, search_code
from isasigma.tables import MeasurementError, read_table, run_folder

PEDESTALS_NA = (-75, -40, 0, 40, 75)
SWEEP_NA     = 15        # null sweep either side of the pedestal
STEP_NA      = 1

# ----------------------------------------------------------------------------
# Bench around the TIA
# ----------------------------------------------------------------------------

def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def code_lines(code, vdd):
    return [f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]


def deck(title, body_lines):
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'tia.spice'}",
        f".include {ROOT / 'benches' / 'tia_fixture.sp'}",
        ".control",
        *body_lines,
        ".endc",
        ".end",
        ""])


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or trouble:
        raise MeasurementError(f"ngspice failed on {name}.sp: {(trouble or ['exit ' + str(done.returncode)])[0][:160]}")


# ----------------------------------------------------------------------------
# DAC curves at every pedestal
# ----------------------------------------------------------------------------

def code_tables(folder, vdd):
    lines = []
    for pedestal in PEDESTALS_NA:
        lines.append(f"alter ipd dc = {pedestal}n")
        for code in range(64):
            lines += code_lines(code, vdd)
            lines += ["op", "let vx = v(outp) - v(outn)", f'echo "{pedestal} {code} $&vx" >> curves.txt']
    (folder / "curves.txt").unlink(missing_ok=True)
    run_ngspice(folder, "curves", deck("trim curves", lines))

    tables = {pedestal: {} for pedestal in PEDESTALS_NA}
    path = folder / "curves.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            pedestal, code, vdiff = int(words[0]), int(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"curves.txt line is not pedestal, code, voltage: {line!r}") from None
        tables[pedestal][code] = vdiff
    for pedestal, table in tables.items():
        if len(table) != 64:
            raise MeasurementError(f"curves.txt holds {len(table)} codes at {pedestal} nA, not 64")
    return tables


# ----------------------------------------------------------------------------
# Residual at the chosen codes
# ----------------------------------------------------------------------------

def residuals(folder, vdd, chosen):
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for pedestal, code in chosen.items():
        low, high = pedestal - SWEEP_NA, pedestal + SWEEP_NA
        lines += code_lines(code, vdd)
        lines += [f"dc ipd {low}n {high}n {STEP_NA}n", "let vdiff = v(outp) - v(outn)",
                  f"wrdata null_{pedestal + 100}.txt vdiff"]
    run_ngspice(folder, "nulls", deck("trim nulls", lines))

    found = {}
    for pedestal in chosen:
        path = folder / f"null_{pedestal + 100}.txt"
        table = read_table(path)
        current = next(iter(table.values()))
        found[pedestal] = null_current(current, table["vdiff"]) * 1e9 - pedestal
    return found


def main():
    folder = run_folder()
    vdd = float(environment_path("SIGNOFF_VDD"))
    scale = full_scale(vdd)

    tables = code_tables(folder, vdd)
    with open(folder / "dac_curve.txt", "w") as out:
        out.write(" code vdiff\n")
        for code in range(64):
            out.write(f" {code} {tables[0][code]:.6e}\n")

    chosen = {}
    for pedestal, table in tables.items():
        chosen[pedestal] = search_code(lambda code: 0.5 + table[code] / (2 * scale))

    found = residuals(folder, vdd, chosen)
    for pedestal in PEDESTALS_NA:
        print(f"pedestal {pedestal:+4d} nA: code {chosen[pedestal]:2d}, residual {found[pedestal]:+.2f} nA")
    print(f"residual_na = {max(abs(value) for value in found.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
