# ==========================================================================
# synthetic.py    synthetic SAR captures with known codes
# ==========================================================================

import numpy as np

PERIOD = 1.0 / 6e6
VDD = 1.8
VCM = 0.9
FULL_SCALE = 1.0
LSB = 2.0 * FULL_SCALE / 256


def sar_code(differential):
    """Decisions of an ideal Vcm-based SAR, MSB first."""
    residue = differential
    bits = []
    for bit in range(7, -1, -1):
        decision = residue > 0
        bits.append(int(decision))
        if bit > 0:
            residue -= (1 if decision else -1) * 2 ** (bit - 1) * LSB
    return int("".join(map(str, bits)), 2), bits


def capture(inputs, code_of=None, flip_dir0=False, eoc_shift=0, points_per_cycle=40, held_gain=1.0, held_offset=0.0):
    """A table as the whole-circuit bench writes it, for the given inputs.

    The top plates hold held_gain times the input plus held_offset.
    """
    conversions = len(inputs)
    cycles = 12 * conversions + 4
    time = np.arange(cycles * points_per_cycle + 1) * PERIOD / points_per_cycle
    phase = (time / PERIOD) % 1.0
    table = {name: np.zeros_like(time) for name in ["clk", "start", "trk", "ckc", "eoc", "pd"]}
    for bit in range(8):
        table[f"d{bit}"] = np.zeros_like(time)
    for bit in range(7):
        table[f"en{bit}"] = np.zeros_like(time)
        table[f"dir{bit}"] = np.zeros_like(time)
    table["time"] = time
    table["clk"][phase < 0.5] = VDD
    table["start"][time > 0.5 * PERIOD] = VDD
    table["trk"][:] = VDD
    differential = np.zeros_like(time)
    dac = np.zeros_like(time)

    for number, value in enumerate(inputs):
        opening = (1 + 12 * number) * PERIOD
        code, bits = sar_code(value)
        if code_of is not None:
            code = code_of(number, value, code)

        held = (time >= opening - 9 * PERIOD) & (time < opening + 3 * PERIOD)
        differential[held if number else time < opening + 3 * PERIOD] = value
        converting = (time >= opening + 2.5 * PERIOD) & (time < opening + 11 * PERIOD)
        table["trk"][converting] = 0.0

        # dropped evaluation, half a cycle before the TRK fall
        table["ckc"][(time >= opening + 1.5 * PERIOD) & (time < opening + 2 * PERIOD)] = VDD

        for decision in range(8):
            start = opening + (3 + decision) * PERIOD
            table["ckc"][(time >= start) & (time < start + 0.5 * PERIOD)] = VDD
            if decision < 7:
                bit = 6 - decision
                set_time = start + 0.5 * PERIOD
                window = (time >= set_time) & (time < opening + 11 * PERIOD)
                table[f"en{bit}"][window] = VDD
                down = bits[decision]
                table[f"dir{bit}"][window] = VDD * down
                sign = -1 if down else 1
                if flip_dir0 and bit == 0:
                    sign = -sign
                dac[window] += sign * 2**bit * LSB

        finish = opening + (12.05 + eoc_shift) * PERIOD
        table["eoc"][(time >= finish) & (time < finish + PERIOD)] = VDD
        loaded = time >= finish
        for bit in range(8):
            table[f"d{bit}"][loaded] = VDD * ((code >> bit) & 1)

    top = np.zeros_like(time)
    last = 0.0
    for index in range(len(time)):
        if table["trk"][index] > 0:
            last = held_gain * differential[index] + held_offset
        top[index] = last + (0.0 if table["trk"][index] > 0 else dac[index])
    table["topp"] = VCM + top / 2
    table["topn"] = VCM - top / 2
    table["vinp_src"] = VCM + differential / 2
    table["vinn_src"] = VCM - differential / 2
    return table


def write(table, path, columns=None):
    names = columns or ["time"] + [name for name in table if name != "time"]
    header = " ".join("time" if name == "time" else f"v({name})" for name in names)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def centre(code):
    return (code + 0.5) * LSB - FULL_SCALE


def figures(text):
    """The 'name = number' lines that a measurement printed."""
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found
