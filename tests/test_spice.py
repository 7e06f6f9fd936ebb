# ============================================================================
# test_spice.py : ngspice runs of the command benches
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma import spice
from isasigma.tables import MeasurementError


def test_missing_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        spice.environment("SIGNOFF_HEADER")


def test_good_deck_runs_and_writes_its_init(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    spice.run_ngspice(tmp_path, "good", deck, init=["set num_threads=1"])
    assert "5.000000e-01" in (tmp_path / "good.log").read_text()
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_deck_with_an_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nm1 a a 0 0 nomodel\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="ngspice failed on broken.sp"):
        spice.run_ngspice(tmp_path, "broken", deck)


def test_code_lines_put_the_code_on_the_sources():
    lines = spice.code_lines(0b100001, 1.8)
    assert lines[0] == "alter vd0 dc = 1.8"
    assert lines[5] == "alter vd5 dc = 1.8"
    assert all(line.endswith("= 0") for line in lines[1:5])
