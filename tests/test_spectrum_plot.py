# =============================================================================
# test_spectrum_plot.py  tests of the spectrum PNG writer
# =============================================================================

import pytest

from divreso.spectrum import sndr
from divreso.spectrum_plot import main
from test_modulator_post import FS, Synthetic


@pytest.fixture(scope="module")
def synthetic():
    return Synthetic()


def test_png_and_figure(synthetic, tmp_path, capsys):
    data = synthetic.write(tmp_path)
    png = tmp_path / "spectrum.png"
    assert main([str(data), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    value = float(printed.split(" = ")[1])
    assert value == pytest.approx(sndr(synthetic.record_bits(), FS, 20e3,
                                       50e3).sndr_db, abs=1e-4)


def test_missing_column(synthetic, tmp_path, capsys):
    data = synthetic.write(tmp_path, drop=("dout",))
    assert main([str(data), str(tmp_path / "spectrum.png")]) == 1
    assert "dout" in capsys.readouterr().err
    assert not (tmp_path / "spectrum.png").exists()


def test_usage(capsys):
    assert main(["only-one"]) == 2
    assert "usage" in capsys.readouterr().err
