# ==========================================================================
# test_sarmeas.py    measurement package on captures of known answer
# ==========================================================================

import numpy as np
import pytest

from sarmeas import post
from sarmeas.codes import CaptureError, conversion_cycles, ideal_code, odd_count, read_codes, worst_magnitude
from sarmeas.spectrum import dnl_from_ramp, sndr_db, worst_dnl
from sarmeas.steps import bit_steps, gain_error, residues, worst_step_error
from sarmeas.table import TableError, read_table
from tests import synthetic

INPUTS = [synthetic.centre(code) for code in (8, 247, 128, 127, 40, 215)]


def run_post(tmp_path, table, capsys, *arguments):
    path = tmp_path / "conv.txt"
    synthetic.write(table, path)
    status = post.main(["conv", "--table", str(path), "--dvdd", "1.8", "--vrefp", "1.4", "--vrefn", "0.4", *arguments])
    return status, synthetic.figures(capsys.readouterr().out)


# ideal transfer
def test_ideal_code_edges():
    lsb = synthetic.LSB
    assert ideal_code(-1.0 + 0.5 * lsb, 1.0) == 0
    assert ideal_code(1.0 - 0.5 * lsb, 1.0) == 255
    assert ideal_code(1e-6, 1.0) == 128
    assert ideal_code(-1e-6, 1.0) == 127
    assert ideal_code(synthetic.centre(40), 1.0) == 40


def test_ideal_code_scales_with_full_scale():
    assert ideal_code(0.5, 1.0) == 192
    assert ideal_code(0.5, 2.0) == 160


# whole captures
def test_ideal_capture(tmp_path, capsys):
    status, figures = run_post(tmp_path, synthetic.capture(INPUTS), capsys, "--conversions", "6", "--steps")
    assert status == 0
    assert figures["max_err_lsb"] == 0
    assert figures["cycles"] == 12
    assert figures["step_err_lsb"] < 0.01
    assert [figures[f"code{n}"] for n in range(1, 7)] == [8, 247, 128, 127, 40, 215]


@pytest.mark.parametrize("offset", [1, 2, -2])
def test_code_error_size(tmp_path, capsys, offset):
    table = synthetic.capture(INPUTS, code_of=lambda number, value, code: code + offset * (number == 3))
    status, figures = run_post(tmp_path, table, capsys, "--conversions", "6")
    assert status == 0
    assert figures["max_err_lsb"] == abs(offset)


def test_swapped_bit_order(tmp_path, capsys):
    table = synthetic.capture(INPUTS)
    for bit in range(4):
        table[f"d{bit}"], table[f"d{7 - bit}"] = table[f"d{7 - bit}"].copy(), table[f"d{bit}"].copy()
    status, figures = run_post(tmp_path, table, capsys, "--conversions", "6")
    assert status == 0
    assert figures["max_err_lsb"] > 100


def test_early_eoc_counts_eleven(tmp_path, capsys):
    status, figures = run_post(tmp_path, synthetic.capture(INPUTS, eoc_shift=-1), capsys, "--conversions", "6")
    assert figures["cycles"] == 11


def test_inverted_lsb_drive_fails_steps(tmp_path, capsys):
    status, figures = run_post(tmp_path, synthetic.capture(INPUTS, flip_dir0=True), capsys, "--conversions", "6", "--steps")
    assert status == 0
    assert figures["step_err_lsb"] == pytest.approx(2.0, abs=0.01)
    assert figures["step_worst_bit"] == 0


def test_steps_see_a_halved_bank():
    table = synthetic.capture(INPUTS)
    results = bit_steps(table, 0.9, 1.0)
    assert len(results) == 6 * 7
    for result in results:
        assert result["step"] == pytest.approx(result["ideal"], abs=0.01)
    halved = [dict(result, step=result["step"] / 2 if result["bit"] == 6 else result["step"]) for result in results]
    error, where = worst_step_error(halved)
    assert error == pytest.approx(32, abs=0.01)
    assert where["bit"] == 6


# residues and gain
def test_ideal_residues(tmp_path, capsys):
    status, figures = run_post(tmp_path, synthetic.capture(INPUTS), capsys, "--conversions", "6", "--residues")
    assert status == 0
    assert figures["analog_err_lsb"] < 0.01
    assert figures["gain_err_lsb"] < 0.01


@pytest.mark.parametrize("gain", [1.004, 0.996])
def test_residues_see_a_held_gain(tmp_path, capsys, gain):
    table = synthetic.capture(INPUTS, held_gain=gain)
    status, figures = run_post(tmp_path, table, capsys, "--conversions", "6", "--residues")
    assert status == 0

    # 0.4 % of 128 LSB at full scale; code 8 sits 119.5 LSB below mid-scale.
    assert figures["gain_signed_lsb"] == pytest.approx((gain - 1) * 128, abs=0.01)
    assert figures["gain_err_lsb"] == pytest.approx(0.512, abs=0.01)
    assert figures["analog_err1"] == pytest.approx((gain - 1) * -119.5, abs=0.01)
    assert figures["analog_err_lsb"] == pytest.approx(abs(gain - 1) * 119.5, abs=0.01)
    assert abs(figures["analog_offset_lsb"]) < 0.01


def test_residues_see_an_offset():
    table = synthetic.capture(INPUTS, held_offset=0.3 * synthetic.LSB)
    results = residues(table, 0.9, 1.0)
    assert len(results) == 6
    assert all(result["error"] == pytest.approx(0.3, abs=0.01) for result in results)
    gain, offset = gain_error(results)
    assert offset == pytest.approx(0.3, abs=0.01)
    assert abs(gain) < 0.01


def test_residues_see_an_inverted_lsb_drive():
    results = residues(synthetic.capture(INPUTS, flip_dir0=True), 0.9, 1.0)
    assert max(abs(result["error"]) for result in results) == pytest.approx(2.0, abs=0.01)


def test_gain_fit_needs_spread_inputs():
    near = [synthetic.centre(code) for code in (120, 125, 130)]
    with pytest.raises(CaptureError):
        gain_error(residues(synthetic.capture(near), 0.9, 1.0))


def test_residues_need_the_plates(tmp_path, capsys):
    path = tmp_path / "conv.txt"
    table = synthetic.capture(INPUTS)
    synthetic.write(table, path, [name for name in ["time"] + list(table) if name not in ("time", "topp")])
    status = post.main(["dc8", "--table", str(path), "--dvdd", "1.8", "--vrefp", "1.4", "--vrefn", "0.4",
                        "--conversions", "6", "--residues"])
    assert status == 1


# worst picks in both orders
def test_worst_magnitude_both_orders():
    assert worst_magnitude([1, -3, 2]) == -3
    assert worst_magnitude([2, -3, 1]) == -3
    assert worst_magnitude([0, 2]) == 2
    assert worst_magnitude([2, 0]) == 2


def test_odd_count_both_orders():
    assert odd_count([12, 12, 13]) == 13
    assert odd_count([13, 12, 12]) == 13
    assert odd_count([12, 11, 12]) == 11
    assert odd_count([11, 12, 12, 12, 14]) == 14


def test_worst_step_both_orders():
    first = [{"bit": 1, "step": 2.1, "ideal": 2}, {"bit": 0, "step": 0.5, "ideal": -1}]
    assert worst_step_error(first)[1]["bit"] == 0
    assert worst_step_error(first[::-1])[1]["bit"] == 0


def test_worst_dnl_both_orders():
    assert worst_dnl([0.1, -0.4, 0.3]) == -0.4
    assert worst_dnl([0.3, -0.4, 0.1]) == -0.4


# missing or garbled input
def test_missing_file(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "absent.txt")


def test_truncated_line(tmp_path):
    path = tmp_path / "conv.txt"
    synthetic.write(synthetic.capture(INPUTS), path)
    text = path.read_text()
    path.write_text(text[: len(text) - 7])
    with pytest.raises(TableError):
        read_table(path)


def test_truncated_at_line_end_loses_conversions(tmp_path, capsys):
    path = tmp_path / "conv.txt"
    synthetic.write(synthetic.capture(INPUTS), path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 2 // 3]))
    status = post.main(["conv", "--table", str(path), "--conversions", "6", "--dvdd", "1.8", "--vrefp", "1.4", "--vrefn", "0.4"])
    assert status == 1
    assert "max_err_lsb" not in capsys.readouterr().out


def test_garbled_value(tmp_path):
    path = tmp_path / "conv.txt"
    synthetic.write(synthetic.capture(INPUTS), path)
    lines = path.read_text().splitlines(keepends=True)
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("".join(lines))
    with pytest.raises(TableError):
        read_table(path)


def test_missing_column(tmp_path):
    path = tmp_path / "conv.txt"
    table = synthetic.capture(INPUTS)
    synthetic.write(table, path, columns=["time", "clk", "eoc"])
    with pytest.raises(TableError):
        read_table(path, required=["clk", "eoc", "trk"])


def test_no_dvdd_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    path = tmp_path / "conv.txt"
    synthetic.write(synthetic.capture(INPUTS), path)
    assert post.main(["conv", "--table", str(path), "--conversions", "6", "--vrefp", "1.4", "--vrefn", "0.4"]) == 1


def test_no_eoc_is_no_figure():
    table = synthetic.capture(INPUTS)
    table["eoc"][:] = 0.0
    assert read_codes(table, 0.9) == []
    with pytest.raises(CaptureError):
        worst_magnitude([])
    assert conversion_cycles(table, [], 0.9) == []
    with pytest.raises(CaptureError):
        odd_count([])


# spectra
def quantised_sine(bins, count, amplitude, noise, seed=5):
    generator = np.random.default_rng(seed)
    phase = 2 * np.pi * bins * np.arange(count) / count
    return amplitude * np.sin(phase) + generator.normal(0.0, noise, count)


def test_sndr_known_noise():
    amplitude, noise = 1.0, 0.01
    expected = 10 * np.log10(amplitude**2 / 2 / noise**2)
    assert sndr_db(quantised_sine(127, 4096, amplitude, noise)) == pytest.approx(expected, abs=0.3)
    assert sndr_db(quantised_sine(127, 4096, amplitude, 2 * noise)) == pytest.approx(expected - 6.02, abs=0.3)


def test_sndr_of_ideal_eight_bits():
    count = 4096
    sine = 127.5 * np.sin(2 * np.pi * 1021 * np.arange(count) / count) + 127.5
    codes = np.clip(np.floor(sine + 0.5), 0, 255)
    assert sndr_db(codes) == pytest.approx(6.02 * 8 + 1.76, abs=0.5)


def test_sndr_rejects_short_record():
    with pytest.raises(ValueError):
        sndr_db([0.0, 1.0, 0.0])


def test_dnl_of_a_wide_code():
    edges = np.arange(1, 256, dtype=float)
    edges[100:] += 0.5
    ramp = np.linspace(-1, 257, 200000)
    codes = np.searchsorted(edges, ramp, side="right")
    dnl = dnl_from_ramp(codes, 8)
    assert dnl[99] == pytest.approx(0.5, abs=0.02)
    assert abs(dnl[50]) < 0.02
    assert worst_dnl(dnl) == pytest.approx(0.5, abs=0.02)


def test_dnl_rejects_out_of_range():
    with pytest.raises(ValueError):
        dnl_from_ramp([0, 300], 8)
    with pytest.raises(ValueError):
        dnl_from_ramp([], 8)


# power-down rails
def parked_table(tmp_path, offsets):
    time = np.linspace(0, 5e-6, 501)
    table = {"time": time, "avdd": np.full_like(time, 1.8), "avss": np.zeros_like(time),
             "dvdd": np.full_like(time, 1.8), "dvss": np.zeros_like(time)}
    for name, offset in offsets.items():
        rail = 1.8 if name.startswith(("avdd", "dvdd")) else 0.0
        if name.startswith("any"):
            rail = 1.8
        table[name] = np.full_like(time, rail - offset if rail else offset)
    path = tmp_path / "pd.txt"
    synthetic.write(table, path)
    return path


def test_rails_worst_node_both_orders(tmp_path, capsys):
    for offsets in ({"avss_topp": 0.002, "dvss_bp6": 0.040}, {"dvss_bp6": 0.040, "avss_topp": 0.002}):
        path = parked_table(tmp_path, offsets)
        assert post.main(["pd", "--table", str(path)]) == 0
        out = capsys.readouterr().out
        assert "offrail_mv = 40.000" in out
        assert "bp6" in out


def test_rails_either_rail(tmp_path, capsys):
    path = parked_table(tmp_path, {"any_rampp": 0.003, "avdd_gatep": 0.020})
    assert post.main(["pd", "--table", str(path)]) == 0
    assert "offrail_mv = 20.000" in capsys.readouterr().out


def test_rails_only_last_stretch(tmp_path, capsys):
    time = np.linspace(0, 5e-6, 501)
    table = {"time": time, "avdd": np.full_like(time, 1.8), "avss": np.zeros_like(time),
             "dvdd": np.full_like(time, 1.8), "dvss": np.zeros_like(time),
             "avss_topp": np.where(time < 3e-6, 0.5, 0.001)}
    path = tmp_path / "pd.txt"
    synthetic.write(table, path)
    assert post.main(["pd", "--table", str(path)]) == 0
    assert "offrail_mv = 1.000" in capsys.readouterr().out
    assert post.main(["pd", "--table", str(path), "--last", "3e-6"]) == 0
    assert "offrail_mv = 500.000" in capsys.readouterr().out


def test_rails_need_nodes_and_rails(tmp_path):
    path = parked_table(tmp_path, {})
    assert post.main(["pd", "--table", str(path)]) == 1
    time = np.linspace(0, 5e-6, 501)
    synthetic.write({"time": time, "avss_topp": np.zeros_like(time)}, tmp_path / "bare.txt")
    assert post.main(["pd", "--table", str(tmp_path / "bare.txt")]) == 1


# wake after power-down
def wake_table(pulses):
    table = synthetic.capture(INPUTS[:3])
    time = table["time"]
    for start, stop in pulses:
        table["pd"][(time >= start * synthetic.PERIOD) & (time < stop * synthetic.PERIOD)] = synthetic.VDD
    return table


def run_wake(tmp_path, table, capsys):
    path = tmp_path / "wake.txt"
    synthetic.write(table, path)
    status = post.main(["wake", "--table", str(path), "--conversions", "3", "--dvdd", "1.8", "--vrefp", "1.4", "--vrefn", "0.4"])
    return status, synthetic.figures(capsys.readouterr().out)


def test_wake_after_reset_release(tmp_path, capsys):
    status, figures = run_wake(tmp_path, wake_table([(0.0, 0.1), (0.3, 0.6)]), capsys)
    assert status == 0
    assert figures["err_lsb"] == 0
    assert figures["top_min_v"] == pytest.approx(synthetic.VCM + synthetic.centre(8) / 2, abs=1e-4)


def test_wake_needs_one_pulse(tmp_path, capsys):
    status, figures = run_wake(tmp_path, wake_table([(0.0, 0.1), (0.3, 0.4), (0.5, 0.6)]), capsys)
    assert status == 1
    assert not figures
