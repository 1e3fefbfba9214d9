import os

import numpy as np
import pytest

from meas.record import RecordError
from scripts import plot_datasheet as plot

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_spectrum_of_a_half_scale_sine():
    codes = 512 + 256 * np.cos(2 * np.pi * 5 * np.arange(256) / 256)
    level = plot.spectrum_dbfs(codes)
    assert int(np.argmax(level)) == 5
    assert level[5] == pytest.approx(-6.0206, abs=1e-3)
    assert level[7] < -200


def test_synthetic_sine_case_reads_and_peaks_at_its_carrier():
    codes = plot.read_sine(os.path.join(CASES, "model_sine_codes.txt"))
    assert codes.size == 4096
    level = plot.spectrum_dbfs(codes)
    assert int(np.argmax(level)) == 1987
    assert level[1987] == pytest.approx(-0.5, abs=0.05)


@pytest.mark.parametrize("text", ["512\n1023\n", "512\nx\n" * 40, "512\n1024\n" * 40, "512\n-1\n" * 40])
def test_short_or_garbled_sine_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        plot.read_sine(str(path))


def test_values_table_must_have_its_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npedestal_spread,tt,0.306,mV,schematic\n")
    assert plot.read_values(str(path)) == {("pedestal_spread", "tt"): 0.306}
    path.write_text("row,value\npedestal_spread,0.306\n")
    with pytest.raises(RecordError):
        plot.read_values(str(path))
    with pytest.raises(RecordError):
        plot.read_values(str(tmp_path / "absent.csv"))
