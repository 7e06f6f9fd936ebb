#!/usr/bin/env python3
# ============================================================================
# sndr.py : block simulations and the model's SNDR at -6 dBFS
# ============================================================================

import argparse
import math
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from isasigma import model, spice
from isasigma.spice import code_lines, environment, wrdata
from isasigma.tables import MeasurementError, read_table, run_folder

LEVEL_DBFS  = -6.0
CLOCKS      = 65536
SIGNAL_HZ   = 650.0      # H2 and H3 fall in the band
TCLK        = 1 / model.CLOCK_HZ
SPICE_INIT  = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# Capacitor device lines of the modulator, a side each. Integrator 1 draws
# each capacitor as two units.
DSM_CAPACITORS = {
    "cs1p": ("xc1s1a", "xc1s1b"), "cs1n": ("xc1s2a", "xc1s2b"),
    "cd1p": ("xc1d1a", "xc1d1b"), "cd1n": ("xc1d2a", "xc1d2b"),
    "ci1p": ("xc1i1a", "xc1i1b"), "ci1n": ("xc1i2a", "xc1i2b"),
    "cs2p": ("xc2s1",), "cs2n": ("xc2s2",), "cd2p": ("xc2d1",), "cd2n": ("xc2d2",),
    "ci2p": ("xc2i1",), "ci2n": ("xc2i2",),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Bias of the OTA pair of integrator 1 and of integrator 2's OTA
IBIAS1, IBIAS2 = "24u", "5u"

# The chopper of OTA1 held in its straight state
CHOPPER_HELD = "vdd 0 0 vdd"

# Noise seeds of the model. The figure is the worst of them.
SEEDS = tuple(range(1, 9))

# Sampled-gain run, in clocks from the first rising edge. The OTAs' SC CMFB
# has no DC state, so the first clocks kick VCM by up to 0.4 V, and the TIA's
# input common mode follows it through Rf for about 20 us. The first window
# waits that out.
RELEASE_CLOCK = 2
LOW_WINDOW    = (30, 42)
STEP_CLOCK    = 42
HIGH_WINDOW   = (62, 74)
LOW_NA, HIGH_NA = -100.0, 100.0

# Feedback run, in clocks from the first rising edge. A sine of 64 clocks
# lets the decisions run through every pattern against the chopper state.
FEEDBACK_WINDOW = (16, 64)
FEEDBACK_NA     = 100.0
FEEDBACK_CYCLE  = 64

# ----------------------------------------------------------------------------
# Decks and ngspice
# ----------------------------------------------------------------------------

def deck(title, lines, includes=(), temp=None):
    text = [f"* {title}",
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]
    text += [f".include {ROOT / path}" for path in includes]
    if temp is not None:
        text.append(f".temp {temp}")
    return "\n".join(text + list(lines) + [".end", ""])


def run_ngspice(folder, name, text):
    spice.run_ngspice(folder, name, text, init=SPICE_INIT)


# ----------------------------------------------------------------------------
# Capacitors as drawn in the modulator
# ----------------------------------------------------------------------------

def mim_lines(path, devices):
    """Parameters of the named MIM capacitor lines of a netlist, by device name."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in devices:
            if len(words) < 5 or words[3] != MIM:
                raise MeasurementError(f"{path}: {words[0]} is not a {MIM} with its size")
            found[words[0].lower()] = " ".join(words[4:])
    missing = sorted(set(devices) - set(found))
    if missing:
        raise MeasurementError(f"{path} has no capacitor {', '.join(missing)}")
    return found


def dsm_capacitors():
    """Parameters of each MIM capacitor line of spice/dsm.spice, by device name."""
    return mim_lines(ROOT / "spice" / "dsm.spice", [device for units in DSM_CAPACITORS.values() for device in units])


def capacitor_lines():
    """Each capacitor of the modulator on its own node, its units together, driven for an AC run."""
    drawn = dsm_capacitors()
    lines = []
    for name, units in DSM_CAPACITORS.items():
        lines.append(f"vcap_{name} node_{name} 0 dc 0 ac 1")
        lines += [f"xcap_{device} node_{name} 0 {MIM} {drawn[device]}" for device in units]
    return lines


def cs1_load_lines():
    """Cs1 as drawn in the modulator, from each TIA output to VCM."""
    drawn = dsm_capacitors()
    return [f"x{device}_load {output} vcm {MIM} {drawn[device]}"
            for side, output in (("p", "outp"), ("n", "outn")) for device in DSM_CAPACITORS["cs1" + side]]


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

def ota_dc_fixture():
    """Both OTAs held in a DC loop whose sweep source sets the output.

    vsw sits in the feedback path with half on each side, so the input
    common mode stays at the output's. The CMFB banks are open with PH1 and
    PH2 low, and a servo puts vctl where the charged banks would hold it.
    """
    lines = ["vsup   vdd   0     {vdd}",
             "vsw    vsw   0     dc 0",
             "vcmo   vcmo  0     {vdd/2}",
             f"ibo1   vdd   ibo1  dc {IBIAS1}",
             f"ibo2   vdd   ibo2  dc {IBIAS2}",
             f"xo1    vdd 0 sn1 sp1 op1 on1 vcmo ibo1 0 0 {CHOPPER_HELD} ota_chopped",
             "xo2    vdd 0 sp2 sn2 op2 on2 vcmo ibo2 0 0 ota"]
    for k in (1, 2):
        lines += [f"ep{k}    sp{k}  on{k}  vsw 0  0.5",
                  f"en{k}    sn{k}  op{k}  vsw 0 -0.5"]
    for control in ("xo1.xotaa.vctl", "xo1.xotab.vctl"):
        lines.append(f"bcm1{control[-6]}  {control} 0 v = v(ibo1) + 0.5*(v(op1)+v(on1)) - v(vcmo)")
    lines.append("bcm2   xo2.vctl 0 v = v(ibo2) + 0.5*(v(op2)+v(on2)) - v(vcmo)")
    return lines


def ota_noise_fixture():
    """Integrator 1 as it stands in ph2, for the noise at its summing node.

    The OTA pair sits behind its chopper's switches, held in one state, as
    drawn. Cs1 returns to VCM and Cd1 to a rail, both on the summing node.
    The capacitors are direct, without the sampling switches, so the run
    holds the noise of the OTAs and the chopper alone. Very large inductors
    give the DC point and are open in the band.
    """
    drawn = dsm_capacitors()
    lines = ["vcmn   vcmn  0     dc {vdd/2} ac 1",
             f"ibn    vdd   ibn   dc {IBIAS1}",
             f"xn1    vdd 0 tn tp top ton vcmn ibn 0 0 {CHOPPER_HELD} ota_chopped"]
    for name, plates in (("ci1", ("tn top", "tp ton")), ("cs1", ("tn vcmn", "tp vcmn")), ("cd1", ("tn 0", "tp vdd"))):
        for side, plate in zip("pn", plates):
            lines += [f"xn{device}  {plate}  {MIM} {drawn[device]}" for device in DSM_CAPACITORS[name + side]]
    lines += ["lnp    tn    top   1e12",
              "lnn    tp    ton   1e12"]
    lines += [f"bcmn{half}  xn1.xota{half}.vctl 0 v = v(ibn) + 0.5*(v(top)+v(ton)) - v(vcmn)" for half in "ab"]
    return lines


def sampling_fixture(code):
    """TIA and the real modulator from their operating point, with a step of the input.

    The run starts from DC at the full supply, with the clock low, so the TIA
    output starts settled and Cs1 only has to charge the first few clocks.
    """
    tstart = 1e-6
    step = tstart + STEP_CLOCK * TCLK + 5e-9
    release = tstart + RELEASE_CLOCK * TCLK + 5e-9
    stop = tstart + HIGH_WINDOW[1] * TCLK + 0.25 * TCLK
    lines = [f".param tclk = {TCLK}",
             "vsup   vdd   0     {vdd}",
             "ibias  vdd   ib    dc 5u",
             f"ibias1 vdd   ib1   dc {IBIAS1}",
             f"ibias2 vdd   ib2   dc {IBIAS2}",
             "rvcmt  vdd   vcm   50k",
             "rvcmb  vcm   0     50k",
             "cvcm   vcm   0     4p",
             "cpd    iinp  iinn  50p",
             f"ipd    iinn  iinp  pwl(0 {LOW_NA}n {step} {LOW_NA}n {step + 0.5e-6} {HIGH_NA}n)",
             f"vclk   clk   0     pulse(0 {{vdd}} {tstart} 2n 2n {{tclk/2 - 2n}} {{tclk}})",
             f"vrst   rst   0     pwl(0 {{vdd}} {release} {{vdd}} {release + 2e-9} 0)",
             "cbs    bs    0     2p"]
    lines += [f"rd{bit}    d{bit}    {'vdd' if code >> bit & 1 else '0'}     1k" for bit in range(6)]
    lines += ["xtia   vdd 0 iinp iinn outp outn vcm ib d0 d1 d2 d3 d4 d5 tia",
              "xdsm   vdd 0 outp outn vcm ib1 ib2 clk rst bs dsm",
              ".nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(iinp)={vdd/2} v(iinn)={vdd/2}",
              "* Damped trapezoidal integration, as in the channel benches",
              ".options xmu=0.2"]
    windows = {"low_start": tstart + (LOW_WINDOW[0] - 0.25) * TCLK,
               "low_stop": tstart + (LOW_WINDOW[1] - 0.25) * TCLK,
               "high_start": tstart + (HIGH_WINDOW[0] - 0.25) * TCLK,
               "high_stop": tstart + (HIGH_WINDOW[1] - 0.25) * TCLK,
               "low_current": LOW_NA * 1e-9, "high_current": HIGH_NA * 1e-9}
    return lines, stop, windows


def feedback_fixture(code):
    """TIA and the real modulator from their operating point, under a slow sine."""
    tstart = 1e-6
    release = tstart + RELEASE_CLOCK * TCLK + 5e-9
    stop = tstart + FEEDBACK_WINDOW[1] * TCLK + 0.25 * TCLK
    lines = [f".param tclk = {TCLK}",
             "vsup   vdd   0     {vdd}",
             "ibias  vdd   ib    dc 5u",
             f"ibias1 vdd   ib1   dc {IBIAS1}",
             f"ibias2 vdd   ib2   dc {IBIAS2}",
             "rvcmt  vdd   vcm   50k",
             "rvcmb  vcm   0     50k",
             "cvcm   vcm   0     4p",
             "cpd    iinp  iinn  50p",
             f"ipd    iinn  iinp  sin(0 {FEEDBACK_NA}n {model.CLOCK_HZ / FEEDBACK_CYCLE} 0)",
             f"vclk   clk   0     pulse(0 {{vdd}} {tstart} 2n 2n {{tclk/2 - 2n}} {{tclk}})",
             f"vrst   rst   0     pwl(0 {{vdd}} {release} {{vdd}} {release + 2e-9} 0)",
             "cbs    bs    0     2p"]
    lines += [f"rd{bit}    d{bit}    {'vdd' if code >> bit & 1 else '0'}     1k" for bit in range(6)]
    lines += ["xtia   vdd 0 iinp iinn outp outn vcm ib d0 d1 d2 d3 d4 d5 tia",
              "xdsm   vdd 0 outp outn vcm ib1 ib2 clk rst bs dsm",
              ".nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(iinp)={vdd/2} v(iinn)={vdd/2}",
              "* Damped trapezoidal integration, as in the channel benches",
              ".options xmu=0.2",
              "* At the default reltol of 1e-3 the step that follows the chopper state",
              "* read a quarter low at tt, with four times the residual of the fit.",
              ".options reltol=1e-4",
              ".options klu"]
    windows = {"start": tstart + (FEEDBACK_WINDOW[0] - 0.25) * TCLK,
               "stop": tstart + (FEEDBACK_WINDOW[1] - 0.25) * TCLK}
    return lines, stop, windows


def comparator_fixture():
    """The comparator under a slow ramp up and back down, 64 clocks each way."""
    ramp = 64 * TCLK
    return [f".param tclk = {TCLK}",
            "vsup   vdd   0     {vdd}",
            "vcmc   vcmc  0     {vdd/2}",
            f"vclk   clk   0     pulse(0 {{vdd}} {0.5 * TCLK} 2n 2n {{tclk/2 - 2n}} {{tclk}})",
            f"vin    vin   0     pwl(0 -5m {ramp} 5m {2 * ramp} -5m)",
            "ecp    inp   vcmc  vin 0  0.5",
            "ecn    inn   vcmc  vin 0 -0.5",
            "xcmp   vdd 0 inp inn clk q qb comp",
            "cq     q     0     5f",
            "cqb    qb    0     5f"], 2 * ramp + TCLK


def write_values(path, values):
    names = list(values)
    path.write_text(" ".join(names) + "\n" + " ".join(f"{values[name]:.10e}" for name in names) + "\n")


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def simulate_dac(folder, vdd):
    lines = [".control", 'echo "code vdiff" > dac.txt']
    for code in range(model.CODES):
        lines += code_lines(code, vdd)
        lines += ["op", "let vx = v(outp) - v(outn)", f'echo "{code} $&vx" >> dac.txt']
    (folder / "dac.txt").unlink(missing_ok=True)
    run_ngspice(folder, "dac", deck("sndr DAC curve", lines + [".endc"],
                                    ["spice/tia.spice", "benches/tia_fixture.sp"]))


def simulate_tia_dc(folder, vdd, code):
    lines = [".control"] + code_lines(code, vdd)
    lines += ["dc ipd -200n 200n 4n", "let vdiff = v(outp) - v(outn)"] + wrdata("tia_dc.txt", ["vdiff"])
    run_ngspice(folder, "tia_dc", deck("sndr TIA transfer", lines + [".endc"],
                                       ["spice/tia.spice", "benches/tia_fixture.sp"]))


def simulate_ota_dc(folder):
    names = " ".join(DSM_CAPACITORS)
    values = " ".join(f"$&{name}" for name in DSM_CAPACITORS)
    lines = ota_dc_fixture() + capacitor_lines() + [".control", "dc vsw -1.6 1.6 20m"]
    for k in (1, 2):
        lines += [f"let vid{k} = v(sp{k}) - v(sn{k})", f"let vod{k} = v(op{k}) - v(on{k})"]
    lines += wrdata("ota_dc.txt", ["vid1", "vod1", "vid2", "vod2"])
    lines += ["ac lin 1 1meg 1meg"]
    lines += [f"let {name} = imag(-i(vcap_{name})) / (2 * pi * 1meg)" for name in DSM_CAPACITORS]
    lines += [f'echo "{names}" > caps.txt', f'echo "{values}" >> caps.txt', ".endc"]
    (folder / "caps.txt").unlink(missing_ok=True)
    run_ngspice(folder, "ota_dc", deck("sndr OTA transfer and capacitors", lines, ["spice/dsm.spice"]))


def simulate_noise(folder, vdd, code):
    """TIA with the drawn Cs1 to 20 MHz and integrator 1 to 1 GHz, at the noise temperature."""
    lines = ota_noise_fixture() + cs1_load_lines() + [".control"] + code_lines(code, vdd)
    lines += ["noise v(outp,outn) ipd dec 40 1 25meg", "setplot noise1"]
    lines += wrdata("tia_noise.txt", ["onoise_spectrum", "inoise_spectrum"])
    lines += ["noise v(tn,tp) vcmn dec 40 1 1.2g", "setplot noise3"]
    lines += wrdata("ota_noise.txt", ["onoise_spectrum"]) + [".endc"]
    run_ngspice(folder, "noise", deck("sndr noise at 85 C", lines,
                                      ["spice/tia.spice", "spice/dsm.spice", "benches/tia_fixture.sp"],
                                      temp=model.NOISE_TEMP))


def simulate_comparator(folder):
    lines, stop = comparator_fixture()
    # At the default reltol of 1e-3, decisions within about 2 mV of the
    # threshold came out at random, at time steps from 1 ns to 10 ns.
    lines += [".options reltol=1e-5", ".control", "save v(clk) v(vin) v(q)", f"tran 10n {stop}",
              "let clk = v(clk)", "let vin = v(vin)", "let q = v(q)"]
    lines += wrdata("comp.txt", ["clk", "vin", "q"]) + [".endc"]
    run_ngspice(folder, "comp", deck("sndr comparator threshold", lines))


def simulate_sampling(folder, code):
    lines, stop, windows = sampling_fixture(code)
    nodes = ["xdsm.ph1e", "xdsm.ph2", "xdsm.a1p", "xdsm.b1p", "xdsm.a1n", "xdsm.b1n", "outp", "outn",
             "xdsm.chs", "xdsm.chx", "bs"]
    # A 10 ns step limit, because longer steps let the comparator's latch
    # flip within one step in mid-ph2 (section on held samples, design notes).
    lines += [".control", "save " + " ".join(f"v({node})" for node in nodes), f"tran 10n {stop} 0 10n",
              "let ph1e = v(xdsm.ph1e)",
              "let ph2 = v(xdsm.ph2)",
              "let vcs1 = v(xdsm.a1p) - v(xdsm.b1p) - v(xdsm.a1n) + v(xdsm.b1n)",
              "let vtia = v(outp) - v(outn)",
              "let chs = v(xdsm.chs)",
              "let chx = v(xdsm.chx)",
              "let bs = v(bs)"]
    lines += wrdata("sampling.txt", ["ph1e", "ph2", "vcs1", "vtia", "chs", "chx", "bs"]) + [".endc"]
    write_values(folder / "sampling_setup.txt", windows)
    run_ngspice(folder, "sampling", deck("sndr sampled gain", lines,
                                         ["spice/tia.spice", "spice/dsm.spice"]))


def simulate_feedback(folder, code):
    lines, stop, windows = feedback_fixture(code)
    nodes = ["xdsm.ph2", "xdsm.chs", "xdsm.chx", "bs", "xdsm.o1p", "xdsm.o1n", "xdsm.v1p", "xdsm.v1n",
             "xdsm.a1p", "xdsm.b1p", "xdsm.a1n", "xdsm.b1n"]
    lines += [".control", "save " + " ".join(f"v({node})" for node in nodes), f"tran 10n {stop} 0 10n",
              "let ph2 = v(xdsm.ph2)",
              "let chs = v(xdsm.chs)",
              "let chx = v(xdsm.chx)",
              "let bs = v(bs)",
              "let stored = v(xdsm.o1p) - v(xdsm.v1p) - v(xdsm.o1n) + v(xdsm.v1n)",
              "let held = v(xdsm.a1p) - v(xdsm.b1p) - v(xdsm.a1n) + v(xdsm.b1n)",
              "let output = v(xdsm.o1p) - v(xdsm.o1n)"]
    lines += wrdata("feedback.txt", ["ph2", "chs", "chx", "bs", "stored", "held", "output"]) + [".endc"]
    write_values(folder / "feedback_setup.txt", windows)
    run_ngspice(folder, "feedback", deck("sndr integrator 1 feedback", lines,
                                         ["spice/tia.spice", "spice/dsm.spice"]))


def simulate_blocks(folder):
    """Every block table of the model, at the corner of this run."""
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    start = time.monotonic()

    simulate_dac(folder, vdd)
    dac = read_table(folder / "dac.txt")
    code = int(dac["code"][np.argmin(np.abs(dac["vdiff"]))])
    write_values(folder / "setup.txt", {"vdd": vdd, "temp": temp, "code": code})

    simulate_tia_dc(folder, vdd, code)
    simulate_ota_dc(folder)
    simulate_noise(folder, vdd, code)
    simulate_comparator(folder)
    simulate_sampling(folder, code)
    simulate_feedback(folder, code)
    return time.monotonic() - start


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_sndr(params, level_dbfs=LEVEL_DBFS, clocks=CLOCKS, seed=1, noise=True):
    code = model.null_code(params)
    signal_hz = model.coherent_frequency(SIGNAL_HZ, clocks, params.clock_hz)
    currents = model.sine_currents(model.amplitude_at(level_dbfs), signal_hz, clocks, params.clock_hz)
    channel = model.Channel(params, seed=seed, noise=noise)
    peaks = [0.0, 0.0]
    bits = np.empty(clocks, dtype=np.int8)
    for n, current in enumerate(currents):
        bits[n] = channel.step(float(current), code)
        peaks[0] = max(peaks[0], abs(channel.y1))
        peaks[1] = max(peaks[1], abs(channel.y2))
    return model.sndr(bits, signal_hz, clock_hz=params.clock_hz), peaks


def noise_pa(params, spectrum):
    """In-band noise and distortion of a run, input-referred in pA rms."""
    return math.sqrt(spectrum.noise) * model.bits_to_input(params) * 1e12


def without(params, loss):
    """The model with one loss taken out."""
    changes = {
        "ota_curve": dict(ota_curve1=None, ota_curve2=None),
        "ota_gain": dict(ota_curve1=None, ota_curve2=None, ota_gain1=math.inf, ota_gain2=math.inf),
        "comparator_offset": dict(comparator_offset=0.0),
        "sampled_gain": dict(sampled_gain=1.0),
        "tia_residual": dict(tia_residual=None),
        "chopper_feedback": dict(chopped_offset=0.0, chopped_step=0.0, chopped_leak=0.0),
    }[loss]
    return replace(params, **changes)


def worst_of_seeds(params, seeds=SEEDS, **options):
    """The run of each seed, and the index of the worst."""
    runs = [model_sndr(params, seed=seed, **options) for seed in seeds]
    worst = min(range(len(runs)), key=lambda k: runs[k][0].sndr_db)
    return runs, worst


def report(params, seeds=SEEDS):
    """Every figure of the model run at -6 dBFS, each on its own line."""
    for name, figure in params.sources.items():
        if name.endswith("_pa"):
            continue
        print(f"{name} = {figure:.6g}")
    if params.chop_pattern is None:
        print("chopper: the transistor run shows no clean periodic swap, so OTA1's noise is taken unchopped "
              "and the feedback terms of the chopper state are left out")
    print("noise: estimates from .noise at 85 C and kT/C, because ngspice has no periodic noise "
          "analysis and its devices are silent in transient")
    for name in ("tia_noise_bench_pa", "tia_pa", "tia_alias_pa", "ktc_pa", "ota_pa", "held_pa"):
        print(f"{name} = {params.sources[name]:.4g}")

    runs, worst = worst_of_seeds(params, seeds)
    seed = seeds[worst]
    spectrum, peaks = runs[worst]
    quiet, _ = model_sndr(params, seed=seed, noise=False)
    quant = noise_pa(params, quiet)
    parts = [params.sources[name] for name in ("tia_pa", "tia_alias_pa", "ktc_pa", "ota_pa", "held_pa")] + [quant]
    for k, (run, _) in zip(seeds, runs):
        print(f"sndr_seed{k}_db = {run.sndr_db:.2f}")
    print(f"sndr_mean_db = {np.mean([run.sndr_db for run, _ in runs]):.2f}")
    print(f"worst_seed = {seed}")
    print(f"quant_pa = {quant:.4g}")
    print(f"rss_pa = {math.sqrt(sum(part ** 2 for part in parts)):.4g}")
    print(f"total_pa = {noise_pa(params, spectrum):.4g}")
    print(f"sqnr_db = {quiet.sndr_db:.2f}")
    print(f"y1_peak_v = {peaks[0]:.4g}")
    print(f"y2_peak_v = {peaks[1]:.4g}")

    # each loss of the loop, taken out alone, at the worst seed
    for loss in ("ota_curve", "ota_gain", "comparator_offset", "sampled_gain", "tia_residual", "chopper_feedback"):
        alone, _ = model_sndr(without(params, loss), seed=seed)
        print(f"sndr_without_{loss}_db = {alone.sndr_db:.2f}")
    for name in ("tia", "tia_alias", "ktc", "ota", "held"):
        alone, _ = model_sndr(params.without_noise(name), seed=seed)
        print(f"sndr_without_{name}_noise_db = {alone.sndr_db:.2f}")
    ideal, _ = model_sndr(params.without_errors(), seed=seed)
    print(f"sqnr_ideal_loop_db = {ideal.sndr_db:.2f}")
    return spectrum


# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

def write_level_sweep(params, path, seeds=SEEDS, levels=range(-80, 1, 5)):
    """SNDR against input level, the worst of the seeds at each level."""
    rows = ["level_dbfs,sndr_db"]
    for level in levels:
        runs, worst = worst_of_seeds(params, seeds, level_dbfs=level)
        spectrum = runs[worst][0]
        rows.append(f"{level},{spectrum.sndr_db:.3f}")
        print(f"level {level:+4d} dBFS: sndr {spectrum.sndr_db:.2f} dB (seed {seeds[worst]})")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


def write_spectrum(params, path, seeds=SEEDS):
    """Power in each bin up to 32 kHz at the worst seed, against a full-scale input sine."""
    runs, worst = worst_of_seeds(params, seeds)
    spectrum = runs[worst][0]
    scale = model.bits_to_input(params) ** 2 / (model.FULL_SCALE_A ** 2 / 2)
    keep = (spectrum.frequency > 0) & (spectrum.frequency <= 32e3)
    rows = ["frequency_hz,psd_dbfs"]
    rows += [f"{f:.4f},{10 * math.log10(max(p * scale, 1e-30)):.3f}"
             for f, p in zip(spectrum.frequency[keep], spectrum.power[keep])]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")
    print(f"spectrum: {keep.sum()} bins of {spectrum.frequency[1]:.4f} Hz, seed {seeds[worst]}, sndr {spectrum.sndr_db:.2f} dB")


def main():
    parser = argparse.ArgumentParser(description="block simulations and the model's SNDR")
    parser.add_argument("--tables", type=Path, help="run folder of an earlier sndr run, to skip the simulations")
    parser.add_argument("--levels", type=Path, help="CSV of SNDR against input level")
    parser.add_argument("--spectrum", type=Path, help="CSV of the output spectrum at -6 dBFS")
    options = parser.parse_args()
    start = time.monotonic()

    if options.tables:
        folder = options.tables
    else:
        folder = run_folder()
        seconds = simulate_blocks(folder)
        print(f"block_seconds = {seconds:.1f}")

    params = model.params_from_tables(folder)
    if options.levels or options.spectrum:
        if options.levels:
            write_level_sweep(params, options.levels)
        if options.spectrum:
            write_spectrum(params, options.spectrum)
        return

    print(f"seeds = {len(SEEDS)}")
    print(f"clocks = {CLOCKS}")
    print(f"level_dbfs = {LEVEL_DBFS:g}")
    print(f"amplitude_na = {model.amplitude_at(LEVEL_DBFS) * 1e9:.2f}")
    print(f"signal_hz = {model.coherent_frequency(SIGNAL_HZ, CLOCKS):.4f}")
    spectrum = report(params)
    print(f"sndr_db = {spectrum.sndr_db:.2f}")
    print(f"bench_seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"sndr: {error}")
