# ==========================================================================
# clock.py    hold leak at a slow clock against the same inputs at 6 MHz
# ==========================================================================

import argparse
import sys

from .codes import CaptureError, code_errors, read_codes, worst_magnitude
from .steps import residues
from .table import TableError, corner_value, read_table, run_file

COLUMNS = (["clk", "start", "trk", "eoc", "ckc", "vinp_src", "vinn_src", "topp", "topn"]
           + [f"d{bit}" for bit in range(8)] + [f"en{bit}" for bit in range(7)] + [f"dir{bit}" for bit in range(7)])

# Both runs must convert the same inputs, read at their own sampling instants.
SAME_INPUT_LSB = 0.01


def conversions(table, threshold, full_scale, expected):
    """Code error, analog error and input of each conversion, in LSB."""
    records = read_codes(table, threshold)
    if len(records) != expected:
        raise CaptureError(f"{len(records)} conversions in the table, {expected} expected")
    errors, _ = code_errors(table, records, full_scale)
    analog = residues(table, threshold, full_scale)
    if len(analog) != len(records):
        raise CaptureError(f"{len(analog)} residues for {len(records)} conversions")
    return [{"code_err": int(error), "analog_err": result["error"], "input": result["input"]}
            for error, result in zip(errors, analog)]


def leak_shares(fast, slow):
    """Analog error at the slow clock less that at 6 MHz, input by input."""
    if len(fast) != len(slow):
        raise CaptureError(f"{len(fast)} conversions at 6 MHz against {len(slow)} at the slow clock")
    shares = []
    for number, (quick, late) in enumerate(zip(fast, slow), start=1):
        if abs(quick["input"] - late["input"]) > SAME_INPUT_LSB:
            raise CaptureError(f"conversion {number} has another input at the slow clock")
        shares.append(late["analog_err"] - quick["analog_err"])
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold leak of the slow_clock bench")
    parser.add_argument("--fast", help="default: slow_clock_fast.txt in $SIGNOFF_DIR")
    parser.add_argument("--slow", help="default: slow_clock_slow.txt in $SIGNOFF_DIR")
    parser.add_argument("--conversions", type=int, default=0)
    parser.add_argument("--dvdd", type=float, help="digital supply, default: SIGNOFF_DVDD")
    parser.add_argument("--vrefp", type=float)
    parser.add_argument("--vrefn", type=float)
    options = parser.parse_args(argv)

    try:
        threshold = 0.5 * corner_value(options.dvdd, "dvdd")
        full_scale = corner_value(options.vrefp, "vrefp") - corner_value(options.vrefn, "vrefn")
        runs = {}
        for name, path in (("fast", options.fast), ("slow", options.slow)):
            table = read_table(run_file(path, f"slow_clock_{name}.txt"), required=COLUMNS)
            runs[name] = conversions(table, threshold, full_scale, options.conversions)
        shares = leak_shares(runs["fast"], runs["slow"])
    except (CaptureError, TableError) as error:
        print(f"sarmeas: {error}", file=sys.stderr)
        return 1

    for number, (quick, late, share) in enumerate(zip(runs["fast"], runs["slow"], shares), start=1):
        print(f"input{number}_lsb = {late['input']:.3f}")
        print(f"fast_err{number} = {quick['analog_err']:.4f}")
        print(f"slow_err{number} = {late['analog_err']:.4f}")
        print(f"leak{number} = {share:.4f}")
    print(f"fast_max_err_lsb = {abs(worst_magnitude([run['code_err'] for run in runs['fast']]))}")
    print(f"slow_max_err_lsb = {abs(worst_magnitude([run['code_err'] for run in runs['slow']]))}")
    print(f"leak_lsb = {max(abs(share) for share in shares):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
