# ==========================================================================
# test_noise.py    resistor noise share on spectra of known answer
# ==========================================================================

import math

import numpy as np
import pytest

from sarmeas import noise
from sarmeas.table import TableError
from tests import synthetic

FREQUENCY = np.logspace(3, 10, 141)
WINDOW = 15e-9
GAIN = 4.0


def write_raw(path, vectors, points=None, cut=0):
    names = list(vectors)
    count = len(names)
    points = len(FREQUENCY) if points is None else points
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        values = [vectors[name][point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    if cut:
        lines = lines[:-cut]
    path.write_text("\n".join(lines) + "\n")
    return path


def spectra(resistor_densities, extra=None):
    """Output densities of resistors whose input-referred density is white."""
    vectors = {"frequency": FREQUENCY,
               "inoise_spectrum": np.full_like(FREQUENCY, 1e-8),
               "onoise_spectrum": np.full_like(FREQUENCY, GAIN * 1e-8)}
    for name, density in resistor_densities.items():
        vectors[name] = np.full_like(FREQUENCY, GAIN * density)
    vectors.update(extra or {})
    return vectors


def expected(*densities):
    # The integral of sinc^2(pi f T) over all f is 1/(2T).
    return math.sqrt(sum(density**2 for density in densities) / (2 * WINDOW))


def test_white_resistor_gives_known_share():
    share, count = noise.resistor_share(spectra({"onoise_r.xdut.xr1.rbody": 4e-9}), WINDOW)
    assert count == 1
    assert share == pytest.approx(expected(4e-9), rel=0.03)


def test_window_and_gain_enter_the_share():
    vectors = spectra({"onoise_r.xdut.xr1.rbody": 4e-9})
    share, _ = noise.resistor_share(vectors, WINDOW)
    longer, _ = noise.resistor_share(vectors, 4 * WINDOW)
    assert longer == pytest.approx(share / 2, rel=0.03)
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    lower, _ = noise.resistor_share(vectors, WINDOW)
    assert lower == pytest.approx(share / 2, rel=1e-6)


@pytest.mark.parametrize("order", [("xr1", "x27"), ("x27", "xr1")])
def test_unequal_resistors_add_in_power_either_order(order):
    densities = dict(zip(order, (2e-9, 6e-9)))
    vectors = spectra({f"onoise_r.xdut.{name}.rbody": value for name, value in densities.items()})
    share, count = noise.resistor_share(vectors, WINDOW)
    assert count == 2
    assert share == pytest.approx(expected(2e-9, 6e-9), rel=0.03)


def test_parts_and_other_devices_are_not_counted():
    extra = {"onoise_r.xdut.xr1.rbody_thermal": np.full_like(FREQUENCY, 1e-6),
             "onoise_m.xdut.xm1.msky130_fd_pr__nfet_01v8": np.full_like(FREQUENCY, 1e-6),
             "onoise_r.rinp": np.full_like(FREQUENCY, 1e-6)}
    share, count = noise.resistor_share(spectra({"onoise_r.xdut.xr1.rbody": 4e-9}, extra), WINDOW)
    assert count == 1
    assert share == pytest.approx(expected(4e-9), rel=0.03)


def test_no_resistor_fails():
    with pytest.raises(TableError):
        noise.resistor_share(spectra({}), WINDOW)


def test_raw_file_round_trip(tmp_path):
    vectors = spectra({"onoise_r.xdut.x4.rbody": 3e-9})
    read = noise.read_raw(write_raw(tmp_path / "parts.raw", vectors))
    assert set(read) == set(vectors)
    assert np.allclose(read["frequency"], FREQUENCY)


@pytest.mark.parametrize("damage", ["cut", "points", "missing"])
def test_damaged_raw_file_fails(tmp_path, damage):
    vectors = spectra({"onoise_r.xdut.x4.rbody": 3e-9})
    path = tmp_path / "parts.raw"
    if damage == "cut":
        write_raw(path, vectors, cut=7)
    elif damage == "points":
        write_raw(path, vectors, points=len(FREQUENCY) + 1)
    with pytest.raises(TableError):
        noise.read_raw(path)


def test_garbled_value_fails(tmp_path):
    path = write_raw(tmp_path / "parts.raw", spectra({"onoise_r.xdut.x4.rbody": 3e-9}))
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    with pytest.raises(TableError):
        noise.read_raw(path)


def test_main_prints_the_share_and_fails_without_a_window(tmp_path, capsys):
    raw = write_raw(tmp_path / "parts.raw", spectra({"onoise_r.xdut.x4.rbody": 4e-9}))
    window = tmp_path / "window.txt"
    window.write_text(f"window_s = {WINDOW}\n")
    assert noise.main(["--raw", str(raw), "--window", str(window)]) == 0
    printed = synthetic.figures(capsys.readouterr().out)
    assert printed["noise_resistor_mv"] == pytest.approx(1e3 * expected(4e-9), rel=0.03)
    window.write_text("window_s = \n")
    assert noise.main(["--raw", str(raw), "--window", str(window)]) == 1
    assert noise.main(["--raw", str(raw), "--window", str(tmp_path / "none.txt")]) == 1
