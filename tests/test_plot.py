import struct
import sys
from pathlib import Path

import pytest

from vieko import plot, waveform

CASES = Path(__file__).parent / "cases"


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot_writes_a_small_png(tmp_path):
    out = tmp_path / "wave.png"
    assert plot.main([str(CASES / "post" / "regulation" / "wave.txt"), str(out)]) == 0
    assert png_size(out) == (800, 500)


def test_plot_needs_a_known_column(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("time iload\n0 0\n1e-6 1e-3\n")
    with pytest.raises(waveform.WaveformError, match="none of"):
        plot.plot(wave, tmp_path / "x.png")


def test_plot_fails_on_a_garbled_wave(tmp_path, capsys):
    assert plot.main([str(CASES / "non_numeric.txt"), str(tmp_path / "x.png")]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()


def test_plot_without_matplotlib_says_so(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    assert plot.main([str(CASES / "post" / "regulation" / "wave.txt"), str(tmp_path / "x.png")]) == 1
    assert "matplotlib is not installed" in capsys.readouterr().err
