import numpy as np
import pytest

from onarampstretch import datasheet_plots
from onarampstretch.measure import MeasurementError
from test_measure import synthetic_log


def write_waveform(path, rows=20, columns=10):
    time = np.linspace(0, 400e-9, rows)
    data = np.column_stack([time if n % 2 == 0 else 0.5 + 0.001 * n + 0 * time for n in range(columns)])
    np.savetxt(path, data)


def test_waveform_columns_in_their_order(tmp_path):
    path = tmp_path / "conversion.txt"
    write_waveform(path)
    waveform = datasheet_plots.read_waveform(path)
    assert list(waveform) == ["cap", "chg", "run", "cmp", "clk"]
    assert waveform["cap"][1][0] == pytest.approx(0.501)
    assert waveform["clk"][1][0] == pytest.approx(0.509)
    assert waveform["run"][0][-1] == pytest.approx(400.0)


def test_waveform_missing_or_short_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet_plots.read_waveform(tmp_path / "none.txt")
    path = tmp_path / "conversion.txt"
    write_waveform(path, columns=8)
    with pytest.raises(MeasurementError):
        datasheet_plots.read_waveform(path)
    path.write_text("0 0.5 garbled\n")
    with pytest.raises(MeasurementError):
        datasheet_plots.read_waveform(path)


def test_interval_codes_of_a_channel_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(synthetic_log())
    intervals, codes = datasheet_plots.interval_codes(path)
    assert intervals == [4.2, 5.1, 6.0, 6.9, 7.8]
    assert codes == sorted(codes) and codes[-1] - codes[0] > 25


def test_interval_codes_refuse_a_missing_conversion(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(synthetic_log(skip=9))
    with pytest.raises(MeasurementError):
        datasheet_plots.interval_codes(path)
    with pytest.raises(MeasurementError):
        datasheet_plots.interval_codes(tmp_path / "none.log")
