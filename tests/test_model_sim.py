# ==========================================================================
# test_model_sim.py    the real-number model with the controller in Icarus
# ==========================================================================

import pathlib
import subprocess

import numpy as np
import pytest

from sarmeas.model import read_code_file
from sarmeas.spectrum import sndr_db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["model/sar_model_tb.sv", "model/sar_model.sv", "rtl/sar_ctrl.sv", "rtl/sar_clock_gate.sv"]


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "sar_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(ROOT / source) for source in SOURCES], check=True)
    return path


def run(executable, folder, arguments, parameters=None):
    command = ["vvp", "-n", str(executable), "+codes=run.codes"] + arguments
    if parameters is not None:
        (folder / "run.params").write_text(parameters)
        command.append("+model_params=run.params")
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def centres(folder, codes):
    (folder / "levels").write_text("".join(f"{(code + 0.5) / 128 - 1:.9f}\n" for code in codes))
    return ["+input=dc", "+levels=levels"]


def test_ideal_model_hits_every_code_centre(executable, tmp_path):
    result = run(executable, tmp_path, centres(tmp_path, range(256)))
    assert result.returncode == 0, result.stdout
    assert list(read_code_file(tmp_path / "run.codes", 256)) == list(range(256))


def test_offset_moves_the_trip_point(executable, tmp_path):
    # An input 0.3 LSB above a transition reads one code lower once the
    # comparator trips 0.5 LSB higher, and the other sign leaves it alone.
    lsb_mv = 1000 / 128
    inputs = [(100 + 0.3) / 128 - 1, (100 - 0.3) / 128 - 1]
    (tmp_path / "levels").write_text("".join(f"{value:.9f}\n" for value in inputs))
    arguments = ["+input=dc", "+levels=levels"]
    run(executable, tmp_path, arguments, f"offset_mv = {0.5 * lsb_mv}\n")
    assert list(read_code_file(tmp_path / "run.codes", 2)) == [99, 99]
    run(executable, tmp_path, arguments, f"offset_mv = {-0.5 * lsb_mv}\n")
    assert list(read_code_file(tmp_path / "run.codes", 2)) == [100, 100]


def test_held_error_reads_as_gain(executable, tmp_path):
    # 8 mV more held error at 1.4 V than at 0.4 V adds about 0.96 LSB at
    # the centres of codes 8 and 247, and nothing near mid-scale.
    arguments = centres(tmp_path, [8, 128, 247])
    run(executable, tmp_path, arguments, "hold_v_1 = 0.4\nhold_mv_1 = 0\nhold_v_2 = 1.4\nhold_mv_2 = 8\n")
    assert list(read_code_file(tmp_path / "run.codes", 3)) == [7, 128, 248]


def test_equal_held_error_cancels(executable, tmp_path):
    arguments = centres(tmp_path, [8, 128, 247])
    run(executable, tmp_path, arguments, "hold_v_1 = 0.4\nhold_mv_1 = 5\nhold_v_2 = 1.4\nhold_mv_2 = 5\n")
    assert list(read_code_file(tmp_path / "run.codes", 3)) == [8, 128, 247]


def test_undecided_comparator_reads_zero(executable, tmp_path):
    # Every decision comes after CKC falls, so every bit reads 0.
    result = run(executable, tmp_path, centres(tmp_path, [8, 151, 247]), "decide_ns = 120\n")
    assert result.returncode == 0, result.stdout
    assert list(read_code_file(tmp_path / "run.codes", 3)) == [0, 0, 0]


def test_short_bank_costs_sndr(executable, tmp_path):
    arguments = ["+input=sine", "+samples=256", "+cycles=127", "+amplitude=0.944", "+phase=0.3"]
    run(executable, tmp_path, arguments)
    ideal = sndr_db(read_code_file(tmp_path / "run.codes", 256))
    run(executable, tmp_path, arguments, "cbank6_ff = 3000\n")
    short = sndr_db(read_code_file(tmp_path / "run.codes", 256))
    assert ideal > 48.5
    assert short < ideal - 5


def held_sine(executable, folder, parameters):
    arguments = ["+input=sine", "+samples=33", "+cycles=16", "+amplitude=0.944", "+phase=0.3",
                 "+held=run.held", "+coarse_ns=0.5"]
    result = run(executable, folder, arguments, parameters)
    assert result.returncode == 0, result.stdout
    return np.loadtxt(folder / "run.held")[:33]


def test_aperture_holds_the_input_later(executable, tmp_path):
    # With no tracking lag each side holds its input 20 ns after the TRK
    # fall, so the held difference moves by 20 ns of the sine's slope.
    table = "aperture_v_1 = 0.4\naperture_ns_1 = 20\naperture_v_2 = 1.4\naperture_ns_2 = 20\n"
    on_time = held_sine(executable, tmp_path, "seed = 1\n")
    late = held_sine(executable, tmp_path, table)
    phase = 2 * np.pi * 16 * np.arange(33) / 33 + 0.3
    slope = 0.944 * 2 * np.pi * 16 / 33 / (12 * 166.666) * np.cos(phase)
    assert np.max(np.abs(on_time - 0.944 * np.sin(phase))) < 1e-3
    assert np.max(np.abs(late - on_time - 20 * slope)) < 2e-3


def test_aperture_is_read_on_each_side(executable, tmp_path):
    # An aperture of 20 ns at 0.9 V, none at 0.4 V and 10 ns at 1.4 V
    # delays each side by its own level, so a sample near mid-scale moves by
    # about 40 ns of the differential slope over two and one near the top
    # by about 12 ns.
    table = ("aperture_v_1 = 0.4\naperture_ns_1 = 0\naperture_v_2 = 0.9\naperture_ns_2 = 20\n"
             "aperture_v_3 = 1.4\naperture_ns_3 = 10\n")
    on_time = held_sine(executable, tmp_path, "seed = 1\n")
    bent = held_sine(executable, tmp_path, table)
    phase = 2 * np.pi * 16 * np.arange(33) / 33 + 0.3
    slope = 0.944 * 2 * np.pi * 16 / 33 / (12 * 166.666) * np.cos(phase)
    positive = 0.9 + 0.472 * np.sin(phase)
    negative = 0.9 - 0.472 * np.sin(phase)
    delay = np.interp(positive, [0.4, 0.9, 1.4], [0, 20, 10]) + np.interp(negative, [0.4, 0.9, 1.4], [0, 20, 10])
    assert np.max(np.abs(bent - on_time - 0.5 * slope * delay)) < 2e-3
    assert np.ptp(delay) > 20


@pytest.mark.parametrize("parameters", [
    "nokit = 1\n",
    "offset_mv 1\n",
    "offset_mv = one\n",
    "offset_mv = 1 2\n",
    "track_v_1 = 0.4\ntrack_ns_1 = 3\ntrack_ns_2 = 4\n",
    "decide_mv_1 = 1\ndecide_ns_1 = 20\ndecide_mv_2 = 0.5\ndecide_ns_2 = 21\n",
    "hold_v_1 = 0.4\nhold_mv_1 = 1\nhold_v_2 = 1.4\n",
    "hold_v_1 = 1.4\nhold_mv_1 = 1\nhold_v_2 = 0.4\nhold_mv_2 = 5\n",
    "hold_v_2 = 0.4\nhold_mv_2 = 1\n",
    "aperture_v_1 = 0.4\naperture_ns_1 = -1\n",
    "aperture_v_1 = 0.4\naperture_ns_1 = 1\naperture_v_2 = 1.4\n",
])
def test_bad_parameter_file_is_fatal(executable, tmp_path, parameters):
    result = run(executable, tmp_path, centres(tmp_path, [8]), parameters)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_missing_parameter_file_is_fatal(executable, tmp_path):
    result = run(executable, tmp_path, centres(tmp_path, [8]) + ["+model_params=none.params"])
    assert result.returncode != 0


def test_noise_is_seeded(executable, tmp_path):
    arguments = centres(tmp_path, [100] * 64)
    codes = []
    for seed in (3, 3, 4):
        run(executable, tmp_path, arguments, f"noise_mv = 4\nseed = {seed}\n")
        codes.append(read_code_file(tmp_path / "run.codes", 64))
    assert np.array_equal(codes[0], codes[1])
    assert not np.array_equal(codes[0], codes[2])
    assert 0 < np.count_nonzero(codes[0] != 100) < 64
