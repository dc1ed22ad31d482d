# ==========================================================================
# test_clock.py    hold leak of the slow_clock bench on known captures
# ==========================================================================

import pytest

from sarmeas import clock
from sarmeas.codes import CaptureError
from tests import synthetic

INPUTS = [synthetic.centre(code) for code in (251, 4, 247)]
SETTINGS = ["--dvdd", "1.8", "--vrefp", "1.4", "--vrefn", "0.4", "--conversions", "3"]


def run_clock(tmp_path, capsys, fast, slow, *arguments):
    paths = {}
    for name, table in (("fast", fast), ("slow", slow)):
        paths[name] = tmp_path / f"slow_clock_{name}.txt"
        if table is not None:
            synthetic.write(table, paths[name])
    status = clock.main(["--fast", str(paths["fast"]), "--slow", str(paths["slow"]), *SETTINGS, *arguments])
    return status, synthetic.figures(capsys.readouterr().out)


def test_no_leak(tmp_path, capsys):
    status, figures = run_clock(tmp_path, capsys, synthetic.capture(INPUTS), synthetic.capture(INPUTS))
    assert status == 0
    assert figures["leak_lsb"] < 0.01
    assert figures["slow_max_err_lsb"] == 0


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_leak_beside_a_gain(tmp_path, capsys, offset):
    fast = synthetic.capture(INPUTS, held_gain=1.004)
    slow = synthetic.capture(INPUTS, held_gain=1.004, held_offset=offset * synthetic.LSB)
    status, figures = run_clock(tmp_path, capsys, fast, slow)
    assert status == 0

    # The gain is common to both clocks and drops out of the leak.
    assert figures["fast_err1"] == pytest.approx(0.004 * 123.5, abs=0.01)
    assert figures["leak1"] == pytest.approx(offset, abs=0.01)
    assert figures["leak_lsb"] == pytest.approx(0.3, abs=0.01)


def test_leak_that_moves_a_code(tmp_path, capsys):
    slow = synthetic.capture(INPUTS, held_offset=1.2 * synthetic.LSB,
                             code_of=lambda number, value, code: code + 1)
    status, figures = run_clock(tmp_path, capsys, synthetic.capture(INPUTS), slow)
    assert status == 0
    assert figures["slow_max_err_lsb"] == 1
    assert figures["fast_max_err_lsb"] == 0
    assert figures["leak_lsb"] == pytest.approx(1.2, abs=0.01)


def test_worst_leak_both_orders():
    fast = [{"input": 100.0, "analog_err": 0.1}, {"input": -100.0, "analog_err": -0.1}]
    slow = [{"input": 100.0, "analog_err": 0.3}, {"input": -100.0, "analog_err": -0.6}]
    for order in (slice(None), slice(None, None, -1)):
        shares = clock.leak_shares(fast[order], slow[order])
        assert max(abs(share) for share in shares) == pytest.approx(0.5)


def test_other_inputs_fail():
    fast = [{"input": 100.0, "analog_err": 0.1}]
    slow = [{"input": 101.0, "analog_err": 0.1}]
    with pytest.raises(CaptureError):
        clock.leak_shares(fast, slow)


def test_missing_slow_table(tmp_path, capsys):
    status, _ = run_clock(tmp_path, capsys, synthetic.capture(INPUTS), None)
    assert status == 1


def test_missing_conversion(tmp_path, capsys):
    status, _ = run_clock(tmp_path, capsys, synthetic.capture(INPUTS), synthetic.capture(INPUTS[:2]))
    assert status == 1


def test_swapped_conversions(tmp_path, capsys):
    swapped = [INPUTS[1], INPUTS[0], INPUTS[2]]
    status, _ = run_clock(tmp_path, capsys, synthetic.capture(INPUTS), synthetic.capture(swapped))
    assert status == 1
