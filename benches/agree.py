#!/usr/bin/env python3
# ============================================================================
# agree.py : model against the transistor channel at three DC inputs
# ============================================================================

import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import sndr
from chain_post import read_setup
from isasigma import measure, model, spice
from isasigma.tables import MeasurementError, column, read_table, run_folder

CHAIN = ROOT / "benches" / "chain.sp"

# ----------------------------------------------------------------------------
# Transistor run, the fixture of the chain bench
# ----------------------------------------------------------------------------

def chain_code():
    """The offset code that the chain bench ties its code inputs to."""
    code, seen = 0, set()
    for line in CHAIN.read_text().splitlines():
        match = re.match(r"\s*rd(\d)\s+d\d\s+(\S+)\s+\S+", line, re.IGNORECASE)
        if match:
            bit, node = int(match.group(1)), match.group(2).lower()
            if node not in ("vdd", "0"):
                raise MeasurementError(f"{CHAIN.name} ties d{bit} to {node}, neither vdd nor 0")
            code |= (node == "vdd") << bit
            seen.add(bit)
    if seen != set(range(6)):
        raise MeasurementError(f"{CHAIN.name} ties {len(seen)} of the six code inputs")
    return code


def chain_deck():
    """benches/chain.sp with the corner's models and cells, its includes made absolute."""
    lines = CHAIN.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{CHAIN.name} has no title line")
    body = [re.sub(r"^\.include\s+\.\./", f".include {ROOT}/", line) for line in lines[1:]]
    header = [f".include {spice.environment('SIGNOFF_HEADER')}", f".include {spice.environment('SIGNOFF_NETLIST')}"]
    return "\n".join([lines[0]] + header + body) + "\n"


def chain_densities(folder):
    """Ones density of each counted window, read as the chain bench reads it."""
    setup = read_setup(folder / "chain_setup.txt")
    table = read_table(folder / "chain.txt")
    vdd = setup["vdd"][0]
    edges, bits = measure.sample_bits(column(table, "time", "chain.txt"), column(table, "clock", "chain.txt"),
                                      column(table, "stream", "chain.txt"), vdd / 2)
    period = setup["clock_period"][0]
    reset = int(setup["reset_clocks"][0])
    settle, count = int(setup["settle_clocks"][0]), int(setup["count_clocks"][0])
    densities = []
    for k in range(len(setup["inputs"])):
        first = setup["clock_start"][0] + (reset + k * (settle + count) + settle - 0.5) * period
        density, seen = measure.window_density(edges, bits, first, first + count * period)
        if seen != count:
            raise MeasurementError(f"window {k} holds {seen} clock edges, not {count}")
        densities.append(density)
    return setup, densities


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def model_densities(params, setup, code):
    """The same reset, inputs and windows on the model, without noise.

    The bit read at rising edge m was decided in the clock before, so edge m
    holds the model's bit of step m - 1.
    """
    reset = int(setup["reset_clocks"][0])
    settle, count = int(setup["settle_clocks"][0]), int(setup["count_clocks"][0])
    inputs = setup["inputs"]
    channel = model.Channel(params, noise=False)
    bits = [channel.step(inputs[0], code, reset=True) for _ in range(reset)]
    for current in inputs:
        bits += [channel.step(current, code) for _ in range(settle + count)]
    bits = np.array(bits)
    densities = []
    for k in range(len(inputs)):
        first = reset + k * (settle + count) + settle - 1
        densities.append(float(bits[first:first + count].mean()))
    return densities


def main():
    folder = run_folder()
    start = time.monotonic()
    code = chain_code()

    sndr.run_ngspice(folder, "chain", chain_deck())
    chain_seconds = time.monotonic() - start
    setup, measured = chain_densities(folder)

    sndr.simulate_blocks(folder)
    params = model.params_from_tables(folder, noise=False)
    modelled = model_densities(params, setup, code)

    for current, transistors, predicted in zip(setup["inputs"], measured, modelled):
        print(f"input {current * 1e9:+7.1f} nA: chain {transistors:.4f}, model {predicted:.4f}, "
              f"difference {predicted - transistors:+.4f}")
    for k, (transistors, predicted) in enumerate(zip(measured, modelled)):
        print(f"chain_density_{k} = {transistors:.4f}")
        print(f"model_density_{k} = {predicted:.4f}")
    print(f"code = {code}")
    print(f"rf_kohm = {params.rf * 1e-3:.3f}")
    print(f"sampled_gain = {params.sampled_gain:.5f}")
    print(f"vos_code_mv = {params.dac[code] * 1e3:.4f}")
    print(f"chain_minutes = {chain_seconds / 60:.2f}")
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"density_diff = {max(abs(a - b) for a, b in zip(measured, modelled)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"agree: {error}")
