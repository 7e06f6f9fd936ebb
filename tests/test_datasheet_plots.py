# ============================================================================
# test_datasheet_plots.py : readers of the datasheet's plot script
# ============================================================================

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "python"))

import datasheet_plots as plots
from isasigma.tables import MeasurementError


def write_columns(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Trim and dacspan tables
# ----------------------------------------------------------------------------

def test_dac_curve_gives_offset_as_minus_vdiff(tmp_path):
    codes = np.arange(64)
    path = write_columns(tmp_path / "dac_curve.txt", ["code", "vdiff"],
                         zip(codes, 1.5e-3 * (31.5 - codes)))
    read_codes, vos = plots.read_dac_curve(path)
    assert list(read_codes) == list(codes)
    assert vos[0] == pytest.approx(-47.25e-3)
    assert vos[63] == pytest.approx(47.25e-3)


def test_dac_curve_with_a_missing_code_fails(tmp_path):
    codes = [code for code in range(64) if code != 17]
    path = write_columns(tmp_path / "dac_curve.txt", ["code", "vdiff"], [(code, 0.0) for code in codes])
    with pytest.raises(MeasurementError, match="codes 0 to 63"):
        plots.read_dac_curve(path)


def test_garbled_dac_curve_fails_with_its_line(tmp_path):
    path = tmp_path / "dac_curve.txt"
    path.write_text(" code vdiff\n 0 1e-3\n 1 oops\n")
    with pytest.raises(MeasurementError, match="line 3"):
        plots.read_dac_curve(path)


def test_transimpedance_is_the_sweep_slope(tmp_path):
    current = np.arange(-250e-9, 251e-9, 5e-9)
    path = write_columns(tmp_path / "dacspan_code0.txt", ["i-sweep", "vdiff"],
                         zip(current, 436e3 * (current + 94e-9)))
    assert plots.transimpedance(path) == pytest.approx(436e3, rel=1e-6)


def test_transimpedance_of_wrong_sign_fails(tmp_path):
    current = np.arange(-250e-9, 251e-9, 5e-9)
    path = write_columns(tmp_path / "dacspan_code0.txt", ["i-sweep", "vdiff"],
                         zip(current, -400e3 * current))
    with pytest.raises(MeasurementError, match="not positive"):
        plots.transimpedance(path)


# ----------------------------------------------------------------------------
# Noise and loop tables
# ----------------------------------------------------------------------------

def test_noise_and_loop_tables_read_by_name(tmp_path):
    frequency = np.array([10.0, 100.0, 1000.0])
    noise = write_columns(tmp_path / "noise_code31.txt", ["frequency", "inoise_spectrum"],
                          zip(frequency, [5e-13, 3e-13, 2.5e-13]))
    loop = write_columns(tmp_path / "loop.txt", ["frequency", "re_t", "im_t"],
                         zip(frequency, [3000.0, 100.0, 1.0], [-200.0, -300.0, -2.0]))

    read_frequency, density = plots.read_noise(noise)
    assert list(read_frequency) == list(frequency)
    assert density[2] == pytest.approx(2.5e-13)
    _, gain = plots.read_loop(loop)
    assert gain[1] == pytest.approx(100 - 300j)


def test_noise_table_without_its_column_fails(tmp_path):
    path = write_columns(tmp_path / "noise_code0.txt", ["frequency", "onoise_spectrum"], [(10.0, 1e-6)])
    with pytest.raises(MeasurementError, match="no column inoise_spectrum"):
        plots.read_noise(path)


# ----------------------------------------------------------------------------
# Model CSV records
# ----------------------------------------------------------------------------

def test_csv_columns_are_read_by_name(tmp_path):
    path = tmp_path / "sndr_level_tt.csv"
    path.write_text("sndr_db,level_dbfs\n12.5,-60\n71.0,-6\n")
    table = plots.read_csv(path, ("level_dbfs", "sndr_db"))
    assert list(table["level_dbfs"]) == [-60, -6]
    assert list(table["sndr_db"]) == [12.5, 71.0]


@pytest.mark.parametrize("text, message", [
    ("level_dbfs,sndr_db\n-6,seventy\n", "line 2: sndr_db is not a number"),
    ("level_dbfs,sndr_db\n-6,nan\n", "not finite"),
    ("level_dbfs,sndr_db\n-6\n", "line 2 has 1 fields"),
    ("level_dbfs,snr_db\n-6,70\n", "no column sndr_db"),
    ("level_dbfs,sndr_db\n", "no data rows"),
])
def test_garbled_csv_fails(tmp_path, text, message):
    path = tmp_path / "sndr_level_tt.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        plots.read_csv(path, ("level_dbfs", "sndr_db"))


def test_missing_csv_names_its_file(tmp_path):
    with pytest.raises(MeasurementError, match="sndr_level_ff_hot.csv is missing"):
        plots.read_csv(tmp_path / "sndr_level_ff_hot.csv", ("level_dbfs", "sndr_db"))


# ----------------------------------------------------------------------------
# Run folders and a whole plot
# ----------------------------------------------------------------------------

def test_run_folder_skips_samples_and_takes_the_temperature_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    bench = tmp_path / plots.Run("noise", "tt").out / "spec" / "noise"
    for name in ("tt_temp_85", "tt_sample_1", "ff_hot_temp_85"):
        (bench / name).mkdir(parents=True)
    assert plots.Run("noise", "tt").folder().name == "tt_temp_85"

    (bench / "tt").mkdir()
    with pytest.raises(MeasurementError, match="2 run folders for tt"):
        plots.Run("noise", "tt").folder()
    with pytest.raises(MeasurementError, match="0 run folders for ss_cold"):
        plots.Run("noise", "ss_cold").folder()


def test_sndr_plot_is_written_small_from_unsorted_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "MODEL", tmp_path)
    monkeypatch.setattr(plots, "PLOTS", tmp_path / "plots")
    for corner in plots.CORNERS:
        (tmp_path / f"sndr_level_{corner}.csv").write_text(
            "level_dbfs,sndr_db\n-6,72\n-80,-2\n0,60\n-40,36\n")

    path, sources = plots.sndr_level()
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (640, 400)
    assert path.stat().st_size < 150 * 1024
    assert sources == [str(tmp_path / f"sndr_level_{corner}.csv") for corner in plots.CORNERS]
    assert "ff_hot: 72.0 dB at -6 dBFS" in capsys.readouterr().out
