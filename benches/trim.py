#!/usr/bin/env python3
# ============================================================================
# trim.py : offset code search and residual on the transistor TIA
# ============================================================================
#
# The calibration logic runs in Icarus against the model, whose DAC curve and
# transimpedance come from this corner's transistor DC sweep. The residual is
# then read on the transistors at the code that the logic chose.

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from isasigma.measure import null_current
from isasigma.spice import code_lines, environment, run_ngspice
from isasigma.cal_sim import calibrate_many
from isasigma.model import CODES, Channel, nominal_params
from isasigma.tables import MeasurementError, read_table, run_folder

PEDESTALS_NA = (-75, -40, 0, 40, 75)
BEYOND_NA    = 12        # past the null of an end code, beyond the ok band
SWEEP_NA     = 15        # null sweep either side of the pedestal
STEP_NA      = 1
SLOPE_NA     = (-100, 100, 25)
SEED         = 1

# ----------------------------------------------------------------------------
# Decks around the TIA
# ----------------------------------------------------------------------------

def deck(title, body_lines):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'tia.spice'}",
        f".include {ROOT / 'benches' / 'tia_fixture.sp'}",
        ".control",
        "set num_threads=1",
        *body_lines,
        ".endc",
        ".end",
        ""])


# ----------------------------------------------------------------------------
# DAC curve and transimpedance
# ----------------------------------------------------------------------------

def dac_sweep(folder, vdd):
    low, high, step = SLOPE_NA
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for code in range(CODES):
        lines += code_lines(code, vdd)
        lines += ["op", "let vx = v(outp) - v(outn)", f'echo "{code} $&vx" >> curve.txt']
    lines += code_lines(32, vdd)
    lines += [f"dc ipd {low}n {high}n {step}n", "let vdiff = v(outp) - v(outn)", "wrdata slope.txt vdiff"]
    (folder / "curve.txt").unlink(missing_ok=True)
    run_ngspice(folder, "dac", deck("trim DAC curve", lines))

    path = folder / "curve.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    curve = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            code, vdiff = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise MeasurementError(f"curve.txt line is not code and voltage: {line!r}") from None
        curve[code] = vdiff
    if sorted(curve) != list(range(CODES)):
        raise MeasurementError(f"curve.txt holds {len(curve)} codes, not {CODES}")

    table = read_table(folder / "slope.txt")
    current = next(iter(table.values()))
    transimpedance = np.polyfit(current, table["vdiff"], 1)[0]
    if transimpedance <= 0:
        raise MeasurementError(f"the TIA's DC transimpedance is {transimpedance:.4g} ohm, not positive")
    return np.array([curve[code] for code in range(CODES)]), transimpedance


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
        table = read_table(folder / f"null_{pedestal + 100}.txt")
        current = next(iter(table.values()))
        found[pedestal] = null_current(current, table["vdiff"]) * 1e9 - pedestal
    return found


def main():
    folder = run_folder()
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))

    vdiff, transimpedance = dac_sweep(folder, vdd)
    with open(folder / "dac_curve.txt", "w") as out:
        out.write(" code vdiff\n")
        for code in range(CODES):
            out.write(f" {code} {vdiff[code]:.6e}\n")

    # Noise-free model on this corner's DAC curve: the residual row is a DC
    # figure, and the logic's own noise cases are in its bench.
    params = replace(nominal_params(vdd, temp, transimpedance / 2), dac=-vdiff)
    print(f"transimpedance_kohm = {transimpedance / 1e3:.2f}")
    span = params.dac / transimpedance * 1e9
    print(f"span_low_na = {span[0]:.2f}")
    print(f"span_high_na = {span[-1]:.2f}")

    beyond = (int(np.floor(span[0])) - BEYOND_NA, int(np.ceil(span[-1])) + BEYOND_NA)
    pedestals = (*PEDESTALS_NA, *beyond)
    found = calibrate_many([(Channel(params, seed=SEED), pedestal * 1e-9) for pedestal in pedestals],
                           folder / "logic")
    results = dict(zip(pedestals, found))

    wrong = []
    for pedestal, result in results.items():
        print(f"pedestal {pedestal:+4d} nA: code {result.code:2d}, done {result.done}, ok {result.ok}")
        if not result.done:
            wrong.append(f"{pedestal} nA ended without done")
        elif pedestal in beyond:
            end = 0 if pedestal < 0 else CODES - 1
            if result.code != end or result.ok:
                wrong.append(f"{pedestal} nA beyond the span gave code {result.code}, ok {result.ok}")
        elif not result.ok:
            wrong.append(f"{pedestal} nA inside the span gave ok cleared")
    if wrong:
        raise MeasurementError("calibration flags: " + "; ".join(wrong))

    chosen = {pedestal: results[pedestal].code for pedestal in PEDESTALS_NA}
    found = residuals(folder, vdd, chosen)
    for pedestal in PEDESTALS_NA:
        print(f"pedestal {pedestal:+4d} nA: residual {found[pedestal]:+.2f} nA on the transistors")
    print(f"residual_na = {max(abs(value) for value in found.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
