# ==========================================================================
# post.py    figures of the whole-circuit benches from their tables
# ==========================================================================

import argparse
import sys

import numpy as np

from .codes import CaptureError, code_errors, conversion_cycles, odd_count, read_codes, worst_magnitude
from .steps import bit_steps, gain_error, residues, worst_step_error
from .table import TableError, corner_value, read_table, run_file
from .waves import crossings

DIGITAL = ["clk", "start", "trk", "eoc"] + [f"d{bit}" for bit in range(8)]


def codes_and_errors(table, threshold, full_scale, expected):
    records = read_codes(table, threshold)
    if len(records) != expected:
        raise CaptureError(f"{len(records)} conversions in the table, {expected} expected")
    errors, ideal = code_errors(table, records, full_scale)
    for number, (record, target) in enumerate(zip(records, ideal), start=1):
        print(f"code{number} = {record['code']}")
        print(f"ideal{number} = {target}")
    return records, errors


def conversion_figures(table, threshold, full_scale, expected, steps, residue):
    records, errors = codes_and_errors(table, threshold, full_scale, expected)
    print(f"max_err_lsb = {abs(worst_magnitude(errors))}")
    print(f"cycles = {odd_count(conversion_cycles(table, records, threshold))}")
    if steps:
        error, where = worst_step_error(bit_steps(table, threshold, full_scale))
        print(f"step_err_lsb = {error:.4f}")
        print(f"step_worst_bit = {where['bit']}")
    if residue:
        analog = residues(table, threshold, full_scale)
        if len(analog) != len(records):
            raise CaptureError(f"{len(analog)} residues for {len(records)} conversions")
        for number, result in enumerate(analog, start=1):
            print(f"analog_err{number} = {result['error']:.4f}")
        worst = max(abs(result["error"]) for result in analog)
        gain, offset = gain_error(analog)
        print(f"analog_err_lsb = {worst:.4f}")
        print(f"gain_err_lsb = {abs(gain):.4f}")
        print(f"gain_signed_lsb = {gain:.4f}")
        print(f"analog_offset_lsb = {offset:.4f}")


def wake_figures(table, threshold, full_scale, expected):
    time = table["time"]
    pd_rise = crossings(time, table["pd"], threshold)
    pd_fall = crossings(time, table["pd"], threshold, rising=False)

    # A run may open with PD high as its reset, so a fall before the pulse
    # is that release and not part of the pulse.
    if len(pd_rise) == 1:
        pd_fall = pd_fall[pd_fall > pd_rise[0]]
    if len(pd_rise) != 1 or len(pd_fall) != 1:
        raise CaptureError("the wake table needs one PD pulse")

    records, errors = codes_and_errors(table, threshold, full_scale, expected)
    if any(record["eoc"] > pd_rise[0] and record["eoc"] < pd_fall[0] for record in records):
        raise CaptureError("EOC rose while PD was high")
    after = [error for record, error in zip(records, errors) if record["sample"] > pd_fall[0]]
    if not after:
        raise CaptureError("no conversion after PD fell")
    print(f"err_lsb = {abs(worst_magnitude(after))}")

    window = (time >= pd_rise[0]) & (time <= pd_fall[0])
    plates = np.concatenate([table["topp"][window], table["topn"][window]])
    print(f"top_min_v = {plates.min():.4f}")
    print(f"top_max_v = {plates.max():.4f}")


RAILS = ("avss", "avdd", "dvss", "dvdd")


def rail_figures(table, last):
    """Worst distance of a parked node from its rail over the last stretch.

    A column named RAIL_NODE must sit at that rail, and any_NODE at either
    analog rail.
    """
    time = table["time"]
    window = time >= time[-1] - last
    if np.count_nonzero(window) < 10:
        raise CaptureError("too few points in the last stretch of the run")
    worst, where = 0.0, None
    for name, values in table.items():
        prefix, _, node = name.partition("_")
        if not node:
            continue
        if prefix in RAILS:
            distance = np.abs(values[window] - table[prefix][window])
        elif prefix == "any":
            distance = np.minimum(np.abs(values[window] - table["avss"][window]),
                                  np.abs(values[window] - table["avdd"][window]))
        else:
            continue
        if where is None or distance.max() > worst:
            worst, where = float(distance.max()), node
    if where is None:
        raise CaptureError("no parked node in the table")
    print(f"offrail_mv = {1e3 * worst:.3f}")
    print(f"worst parked node: {where}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a whole-circuit bench")
    parser.add_argument("bench", choices=["conv", "dc8", "wake", "pd"])
    parser.add_argument("--table", help="default: BENCH.txt in $SIGNOFF_DIR")
    parser.add_argument("--conversions", type=int, default=0)
    parser.add_argument("--last", type=float, default=1e-6, help="pd: stretch judged at the end, s")
    parser.add_argument("--steps", action="store_true", help="also judge every bit's top-plate step")
    parser.add_argument("--residues", action="store_true", help="also judge the analog error and gain from the last residues")
    parser.add_argument("--dvdd", type=float, help="digital supply, default: SIGNOFF_DVDD")
    parser.add_argument("--vrefp", type=float)
    parser.add_argument("--vrefn", type=float)
    options = parser.parse_args(argv)

    try:
        table_path = run_file(options.table, f"{options.bench}.txt")
        if options.bench == "pd":
            rail_figures(read_table(table_path, required=RAILS), options.last)
            return 0
        threshold = 0.5 * corner_value(options.dvdd, "dvdd")
        full_scale = corner_value(options.vrefp, "vrefp") - corner_value(options.vrefn, "vrefn")

        columns = DIGITAL + ["vinp_src", "vinn_src"]
        if options.steps or options.residues:
            columns += ["ckc", "topp", "topn"] + [f"en{bit}" for bit in range(7)] + [f"dir{bit}" for bit in range(7)]
        if options.bench == "wake":
            columns += ["pd", "topp", "topn"]
        table = read_table(table_path, required=columns)

        if options.bench == "wake":
            wake_figures(table, threshold, full_scale, options.conversions)
        else:
            conversion_figures(table, threshold, full_scale, options.conversions, options.steps, options.residues)
    except (CaptureError, TableError) as error:
        print(f"sarmeas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
