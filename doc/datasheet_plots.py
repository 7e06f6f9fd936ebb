#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py : generates the datasheet's plots
# ============================================================================

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from isasigma.measure import phase_margin
from isasigma.tables import MeasurementError, column, read_table

CONFIG        = "signoff/isasigma.toml"
RUNS          = Path("build/datasheet")
MODEL         = Path("build/model")
PLOTS         = Path("doc/plots")
CORNERS       = ("tt", "ss_cold", "ff_hot")
NOISE_CORNERS = ("tt", "ff_hot")
NOISE_CODES   = (0, 31, 63)
CODES         = 64
BAND_HZ       = 2e3
SNDR_LIMIT_DB = 70
JOBS          = 2
SIZE_INCHES   = (6.4, 4.0)
DPI           = 100

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    bench: str
    corner: str

    @property
    def out(self):
        return RUNS / f"{self.bench}_{self.corner}"

    @property
    def command(self):
        # Mismatch samples are left out, because every plot shows nominal
        # devices and the 30 samples at tt take about 8 minutes a bench.
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                "--samples", "0", "--out", str(self.out), "-j", "1"]

    @property
    def log(self):
        return RUNS / f"{self.bench}_{self.corner}.log"

    def folder(self):
        """The one nominal run folder under the bench, such as tt or ff_hot_temp_85."""
        bench = ROOT / self.out / "spec" / self.bench
        found = [path for path in bench.glob(f"{self.corner}*")
                 if path.is_dir() and "_sample_" not in path.name
                 and (path.name == self.corner or path.name.startswith(self.corner + "_temp"))]
        if len(found) != 1:
            raise MeasurementError(f"{bench} holds {len(found)} run folders for {self.corner}, not one")
        return found[0]

    def cite(self):
        return f"{' '.join(self.command)}  ({self.folder().relative_to(ROOT)})"


def simulate(run):
    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    with open(ROOT / run.log, "w") as log:
        done = subprocess.run(run.command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasurementError(f"{' '.join(run.command)} exited {done.returncode}, see {run.log}")
    return run


def simulate_all(runs):
    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        for run in pool.map(simulate, runs):
            print(f"ran {run.bench} at {run.corner}", flush=True)
    finally:
        # Queued runs are dropped after a failure, so it is reported at once.
        pool.shutdown(cancel_futures=True)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_dac_curve(path):
    """Offset Vos = -vdiff of the trim bench's zero-pedestal curve, in V, codes 0 to 63."""
    table = read_table(path)
    codes = column(table, "code", path)
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasurementError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    return codes.astype(int), -column(table, "vdiff", path)


def transimpedance(path):
    """Differential transimpedance 2 Rf in ohm, the slope of a DC sweep of the input current."""
    table = read_table(path)
    current = column(table, next(iter(table)), path)
    vdiff = column(table, "vdiff", path)
    if current.size < 3 or np.any(np.diff(current) <= 0):
        raise MeasurementError(f"{path} holds no rising current sweep of three points or more")
    slope = np.polyfit(current, vdiff, 1)[0]
    if slope <= 0:
        raise MeasurementError(f"{path} gives a transimpedance of {slope:.4g} ohm, not positive")
    return slope


def read_noise(path):
    """Frequency in Hz and input-referred current noise density in A/sqrt(Hz)."""
    table = read_table(path)
    frequency = column(table, "frequency", path)
    density = column(table, "inoise_spectrum", path)
    if np.any(density <= 0):
        raise MeasurementError(f"{path} holds a noise density that is not positive")
    return frequency, density


def read_loop(path):
    """Frequency in Hz and the complex loop gain of a loop-gain probe table."""
    table = read_table(path)
    return column(table, "frequency", path), column(table, "re_t", path) + 1j * column(table, "im_t", path)


def read_csv(path, names):
    """Named columns of a CSV file with a header row, each as an array of finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(cell.strip() for cell in row)]
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no data rows")

    header = [cell.strip() for cell in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (it has {', '.join(header)})")

    data = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        for name in names:
            text = row[header.index(name)].strip()
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path} line {number}: {name} is not a number: {text!r}") from None
            if not np.isfinite(value):
                raise MeasurementError(f"{path} line {number}: {name} is not finite")
            data[name].append(value)
    return {name: np.array(values) for name, values in data.items()}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)


def save(figure, name, source):
    figure.text(0.01, 0.01, f"doc/datasheet_plots.py from {source}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = PLOTS / name
    (ROOT / PLOTS).mkdir(parents=True, exist_ok=True)
    figure.savefig(ROOT / path, dpi=DPI)
    plt.close(figure)
    return path


def corner_list(corners):
    return ", ".join(corners)


# ----------------------------------------------------------------------------
# DAC transfer
# ----------------------------------------------------------------------------

def dac_transfer_runs():
    return [Run("trim", corner) for corner in CORNERS] + [Run("dacspan", corner) for corner in CORNERS]


def dac_transfer():
    figure, (volts, amps) = new_figure(1, 2)
    for corner in CORNERS:
        codes, vos = read_dac_curve(Run("trim", corner).folder() / "dac_curve.txt")
        gain = transimpedance(Run("dacspan", corner).folder() / "dacspan_code0.txt")
        current = vos / gain * 1e9
        volts.plot(codes, vos * 1e3, color=COLOURS[corner], label=corner)
        amps.plot(codes, current, color=COLOURS[corner],
                  label=f"{corner}, {gain / 1e3:.0f} k\u03a9, {current[0]:+.0f} to {current[-1]:+.0f} nA")
        print(f"dac_transfer {corner}: Vos {vos[0] * 1e3:.2f} to {vos[-1] * 1e3:.2f} mV, "
              f"2 Rf {gain / 1e3:.1f} kOhm, {current[0]:.1f} to {current[-1]:.1f} nA")

    volts.set(xlabel="Code", ylabel="Vos (mV)", title="DAC offset at the TIA output", xlim=(0, CODES - 1))
    amps.set(xlabel="Code", ylabel="Vos / 2 Rf (nA)", title="Referred to the input", xlim=(0, CODES - 1))
    volts.legend(loc="upper left")
    amps.legend(loc="lower right", fontsize=7, title="corner, 2 Rf, span", title_fontsize=7)
    path = save(figure, "dac_transfer.png",
                f"trim bench (Vos) and dacspan bench (2 Rf, DC slope at code 0), "
                f"signoff sim at {corner_list(CORNERS)}")
    return path, [run.cite() for run in dac_transfer_runs()]


# ----------------------------------------------------------------------------
# Input noise
# ----------------------------------------------------------------------------

def input_noise_runs():
    return [Run("noise", corner) for corner in NOISE_CORNERS]


def input_noise():
    figure, axis = new_figure()
    styles = {"ff_hot": "-", "tt": "--"}
    shades = {0: "tab:blue", 31: "tab:orange", 63: "tab:green"}
    for corner in NOISE_CORNERS:
        folder = Run("noise", corner).folder()
        for code in NOISE_CODES:
            frequency, density = read_noise(folder / f"noise_code{code}.txt")
            axis.semilogx(frequency, density * 1e12, styles[corner], color=shades[code],
                          label=f"{corner}, code {code}")
            at_1k = np.interp(3.0, np.log10(frequency), density) * 1e12
            rms = np.sqrt(np.trapezoid(density ** 2, frequency)) * 1e12
            print(f"input_noise {corner} code {code}: {at_1k:.3f} pA/sqrt(Hz) at 1 kHz, "
                  f"{rms:.2f} pA rms over {frequency[0]:.0f} Hz to {frequency[-1]:.0f} Hz")

    axis.set(xlabel="Frequency (Hz)", ylabel="Input current noise (pA/\u221aHz)",
             title="TIA input-referred current noise at 85 \u00b0C, with the photodiode",
             xlim=(10, BAND_HZ))
    axis.set_ylim(bottom=0)
    axis.legend(ncol=2)
    path = save(figure, "input_noise.png",
                f"noise bench at 85 \u00b0C, signoff sim at {corner_list(NOISE_CORNERS)}")
    return path, [run.cite() for run in input_noise_runs()]


# ----------------------------------------------------------------------------
# TIA loop gain
# ----------------------------------------------------------------------------

def tia_loop_runs():
    return [Run("tia_loop", corner) for corner in CORNERS]


def tia_loop():
    figure, (magnitude, phase) = new_figure(2, 1, sharex=True)
    for corner in CORNERS:
        frequency, gain = read_loop(Run("tia_loop", corner).folder() / "loop_dm_c31_cs1.txt")
        margin, crossover = phase_margin(frequency, gain)
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        colour = COLOURS[corner]

        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour,
                           label=f"{corner}, {crossover / 1e3:.0f} kHz, PM {margin:.1f}\u00b0")
        phase.semilogx(frequency, degrees, color=colour)
        for axis in (magnitude, phase):
            axis.axvline(crossover, color=colour, linestyle=":", linewidth=1)
        phase.vlines(crossover, -180, margin - 180, color=colour, linewidth=2, alpha=0.6)
        phase.plot([crossover], [margin - 180], "o", color=colour, markersize=4)
        print(f"tia_loop {corner}: crossover {crossover / 1e3:.1f} kHz, phase margin {margin:.1f} deg")

    magnitude.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    magnitude.set(ylabel="|T| (dB)", title="TIA differential loop gain, code 31, Cs1 attached")
    phase.set(xlabel="Frequency (Hz)", ylabel="Phase of T (\u00b0)", xlim=(frequency[0], frequency[-1]))
    phase.set_yticks(np.arange(-270, 1, 90))
    magnitude.legend(loc="lower left", title="crossover and phase margin", title_fontsize=8)
    path = save(figure, "tia_loop.png", f"tia_loop bench, signoff sim at {corner_list(CORNERS)}")
    return path, [run.cite() for run in tia_loop_runs()]


# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

def sndr_level_records():
    return [MODEL / f"sndr_level_{corner}.csv" for corner in CORNERS]


def spectrum_records():
    return [MODEL / "spectrum_tt.csv"]


def sndr_level():
    figure, axis = new_figure()
    for corner, record in zip(CORNERS, sndr_level_records()):
        table = read_csv(ROOT / record, ("level_dbfs", "sndr_db"))
        order = np.argsort(table["level_dbfs"])
        level, sndr = table["level_dbfs"][order], table["sndr_db"][order]
        axis.plot(level, sndr, "o-", color=COLOURS[corner], markersize=3, label=corner)
        print(f"sndr_level {corner}: {np.interp(-6, level, sndr):.1f} dB at -6 dBFS, "
              f"peak {sndr.max():.1f} dB at {level[np.argmax(sndr)]:.0f} dBFS")

    axis.set(xlabel="Input level (dBFS)", ylabel="SNDR (dB)",
             title="SNDR against input level, 10 Hz to 2 kHz (model)", xlim=(-80, 0))
    axis.axvline(-6, color="0.3", linestyle=":", linewidth=1)
    axis.plot([-6], [SNDR_LIMIT_DB], "kx", label=f"limit {SNDR_LIMIT_DB} dB at -6 dBFS")
    axis.legend(loc="upper left")
    path = save(figure, "sndr_level.png",
                f"model records {MODEL}/sndr_level_CORNER.csv at {corner_list(CORNERS)}")
    return path, [str(record) for record in sndr_level_records()]


def output_spectrum():
    figure, axis = new_figure()
    record = ROOT / spectrum_records()[0]
    table = read_csv(record, ("frequency_hz", "psd_dbfs"))
    shown = table["frequency_hz"] > 0
    if not np.any(shown):
        raise MeasurementError(f"{record} holds no frequency above zero")
    frequency, level = table["frequency_hz"][shown], table["psd_dbfs"][shown]
    axis.semilogx(frequency, level, color=COLOURS["tt"], linewidth=0.7, label="tt, -6 dBFS input")
    axis.axvline(BAND_HZ, color="0.3", linestyle="--", linewidth=1, label="2 kHz band edge")
    axis.set(xlabel="Frequency (Hz)", ylabel="Output spectrum (dBFS)",
             title="Bitstream spectrum at -6 dBFS (model)", xlim=(frequency[0], frequency[-1]))
    axis.legend(loc="upper left")
    print(f"output_spectrum tt: peak {level.max():.1f} dBFS at {frequency[np.argmax(level)]:.0f} Hz")
    path = save(figure, "output_spectrum.png", f"model record {MODEL}/spectrum_tt.csv at tt")
    return path, [str(record) for record in spectrum_records()]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

PLOTTERS = {
    "dac_transfer":    (dac_transfer,    dac_transfer_runs, list),
    "input_noise":     (input_noise,     input_noise_runs,  list),
    "tia_loop":        (tia_loop,        tia_loop_runs,     list),
    "sndr_level":      (sndr_level,      list,              sndr_level_records),
    "output_spectrum": (output_spectrum, list,              spectrum_records),
}


def main():
    global MODEL
    parser = argparse.ArgumentParser(description="Run the benches and write the datasheet's plots.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(PLOTTERS)} (all by default)")
    parser.add_argument("--reuse", action="store_true",
                        help="plot from the run folders already in build/datasheet")
    parser.add_argument("--model", type=Path, default=MODEL,
                        help=f"folder of the model's CSV records ({MODEL} by default)")
    arguments = parser.parse_args()
    MODEL = arguments.model
    chosen = arguments.plots or list(PLOTTERS)
    unknown = [name for name in chosen if name not in PLOTTERS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    # Missing records fail before the benches run, not after.
    for name in chosen:
        for record in PLOTTERS[name][2]():
            if not (ROOT / record).is_file():
                raise MeasurementError(f"{ROOT / record} is missing, so {name} can't be plotted")

    runs = [run for name in chosen for run in PLOTTERS[name][1]()]
    runs = sorted(set(runs), key=lambda run: (run.bench != "trim", run.bench, run.corner))
    if runs and not arguments.reuse:
        simulate_all(runs)

    for name in chosen:
        path, sources = PLOTTERS[name][0]()
        print(f"{path} ({(ROOT / path).stat().st_size / 1024:.0f} KB)")
        for source in sources:
            print(f"    {source}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"datasheet_plots: {error}")
