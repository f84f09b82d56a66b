from pathlib import Path

import numpy as np
import pytest

from vieko import waveform
from vieko.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_columns_with_repeated_times(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(
        " time                 vout                 phase\n"
        " 0.000000000000e+00   8.000000000000e-01   0.000000000000e+00\n"
        " 1.000000000000e-09   8.100000000000e-01   0.000000000000e+00\n"
        " 1.000000000000e-09   8.100000000000e-01   1.200000000000e+00\n"
        " 2.000000000000e-09   7.900000000000e-01   1.200000000000e+00\n"
    )
    wave = waveform.read(path, ("time", "vout", "phase"))

    assert sorted(wave) == ["phase", "time", "vout"]
    np.testing.assert_array_equal(wave["time"], [0.0, 1e-9, 1e-9, 2e-9])
    np.testing.assert_array_equal(wave["vout"], [0.80, 0.81, 0.81, 0.79])
    np.testing.assert_array_equal(wave["phase"], [0.0, 0.0, 1.2, 1.2])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read(tmp_path / "wave.txt")


@pytest.mark.parametrize("name, reason", [
    ("empty.txt", "empty"),
    ("header_only.txt", "at least 2"),
    ("one_row.txt", "at least 2"),
    ("no_header.txt", "header"),
    ("truncated_row.txt", "2 fields"),
    ("extra_field.txt", "4 fields"),
    ("non_numeric.txt", "not a number"),
    ("not_finite.txt", "nan"),
    ("decreasing_time.txt", "backwards"),
])
def test_garbled_file_fails(name, reason):
    with pytest.raises(WaveformError, match=reason):
        waveform.read(CASES / name, ("time", "vout", "phase"))


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="vout"):
        waveform.read(CASES / "missing_vout.txt", ("time", "vout"))


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


def test_note_lines_are_skipped(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("# written by hand\ntime vout\n0 0.8\n# mid-file note\n1e-9 0.81\n")
    wave = waveform.read(path, ("time", "vout"))
    np.testing.assert_array_equal(wave["vout"], [0.8, 0.81])

    path.write_text("# nothing else\n")
    with pytest.raises(WaveformError, match="empty"):
        waveform.read(path)
