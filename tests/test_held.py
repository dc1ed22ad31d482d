# ==========================================================================
# test_held.py    held-sample distortion on captures of known answer
# ==========================================================================

import numpy as np
import pytest

from sarmeas import held
from sarmeas.table import read_table
from tests import synthetic

FREQUENCY = 218.75e3
PERIOD = 2e-6
RISE = 10.5e-9
FALL = 593.5e-9
VDD = 1.8
AMPLITUDE = 0.49


def capture(count=16, third=0.0, spikes=None, first=None):
    """Top plates that track a sine and hold it at each TRK fall.

    The held difference carries a third harmonic of the given size, whose
    samples are orthogonal to the fundamental and the offset, so the rms
    departure from the fitted sine is third / sqrt(2). While tracking the
    difference has a large distortion of its own, and for the first 10 ns
    of each hold it sits 50 mV off, in alternate directions, so a read on the wrong edge or too early
    shows. Both plates share a common-mode wave that only the difference
    removes.
    """
    spikes = spikes or {}
    time = np.arange(0.0, count * PERIOD + 100e-9, 1e-9)
    number = np.floor(time / PERIOD).astype(int)
    local = time - number * PERIOD
    omega = 2 * np.pi * FREQUENCY

    trk = np.interp(local, [0, RISE - 0.5e-9, RISE + 0.5e-9, FALL - 0.5e-9, FALL + 0.5e-9, PERIOD],
                    [0, 0, VDD, VDD, 0, 0])
    instant = number * PERIOD + FALL
    sample = 2 * AMPLITUDE * np.sin(omega * instant) + third * np.sin(3 * omega * instant) + 0.004
    sample += np.array([spikes.get(index, 0.0) for index in number])
    if first is not None:
        sample[number == 0] = first
    tracking = 2 * AMPLITUDE * np.sin(omega * time) + 0.2 * np.sin(3 * omega * time)

    holding = (local > FALL) | (local < RISE)
    settling = (local > FALL) & (local < FALL + 10e-9)
    kick = 0.05 * (-1.0) ** number
    difference = np.where(holding, sample + kick * settling, tracking)
    # before the first fall the plates track
    difference[time < FALL] = tracking[time < FALL]

    common = 0.9 + 0.1 * np.sin(2 * omega * time)
    return {"time": time, "trk": trk, "topp": common + difference / 2, "topn": common - difference / 2}


def run_held(tmp_path, table, capsys, *arguments):
    path = tmp_path / "sample_dist.txt"
    synthetic.write(table, path)
    status = held.main(["--table", str(path), "--dvdd", str(VDD), *arguments])
    return status, synthetic.figures(capsys.readouterr().out)


# known answers
def test_clean_sine(tmp_path, capsys):
    status, figures = run_held(tmp_path, capture(), capsys)
    assert status == 0
    assert figures["dist_mv"] < 1e-3
    assert figures["samples"] == 16
    assert figures["held_amplitude_v"] == pytest.approx(2 * AMPLITUDE, rel=1e-4)


@pytest.mark.parametrize("third", [1e-3, 2e-3, 5e-3])
def test_third_harmonic_size(tmp_path, capsys, third):
    status, figures = run_held(tmp_path, capture(third=third), capsys)
    assert status == 0
    assert figures["dist_mv"] == pytest.approx(1e3 * third / np.sqrt(2), rel=1e-3)
    assert figures["dist_peak_mv"] == pytest.approx(1e3 * third, rel=1e-2)


def test_only_the_last_samples(tmp_path, capsys):
    status, figures = run_held(tmp_path, capture(count=17, third=2e-3, first=0.3), capsys)
    assert status == 0
    assert figures["samples"] == 16
    assert figures["dist_mv"] == pytest.approx(1e3 * 2e-3 / np.sqrt(2), rel=1e-3)


def test_read_delay_matters(tmp_path, capsys):
    status, figures = run_held(tmp_path, capture(third=2e-3), capsys, "--delay", "5e-9")
    assert status == 0
    assert figures["dist_mv"] > 1.5


# worst of the residuals
@pytest.mark.parametrize("large, small", [(3, 9), (9, 3)])
def test_peak_both_orders(tmp_path, capsys, large, small):
    table = capture(spikes={large: 4e-3, small: -1e-3})
    status, figures = run_held(tmp_path, table, capsys)
    assert status == 0
    assert 2.9 < figures["dist_peak_mv"] < 3.5


# wrong or missing input
def test_too_few_samples(tmp_path, capsys):
    status, figures = run_held(tmp_path, capture(count=12), capsys)
    assert status == 1
    assert "dist_mv" not in figures


def test_missing_column(tmp_path, capsys):
    table = capture()
    path = tmp_path / "sample_dist.txt"
    synthetic.write(table, path, columns=["time", "trk", "topp"])
    assert held.main(["--table", str(path), "--dvdd", str(VDD)]) == 1
    assert "dist_mv" not in capsys.readouterr().out


def test_missing_file(tmp_path, capsys):
    assert held.main(["--table", str(tmp_path / "none.txt"), "--dvdd", str(VDD)]) == 1
    assert "dist_mv" not in capsys.readouterr().out


def test_garbled_value(tmp_path, capsys):
    path = tmp_path / "sample_dist.txt"
    synthetic.write(capture(), path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert held.main(["--table", str(path), "--dvdd", str(VDD)]) == 1
    assert "dist_mv" not in capsys.readouterr().out


def test_no_dvdd_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "sample_dist.txt"
    synthetic.write(capture(), path)
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    assert held.main(["--table", str(path)]) == 1
    assert "dist_mv" not in capsys.readouterr().out


def test_table_columns_by_name(tmp_path):
    path = tmp_path / "sample_dist.txt"
    synthetic.write(capture(), path)
    assert {"trk", "topp", "topn"} <= set(read_table(path))
