#!/usr/bin/env python3
# ==========================================================================
# sine_bench.py    coherent sine on the whole circuit and the model
# ==========================================================================
"""Run from the project root on a model_spectrum run folder of one corner."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path.cwd()
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import numpy as np  # noqa: E402

from model_bench import BenchError, deck, ngspice  # noqa: E402
from sar_stimulus import EDGE, FIRST_EDGE, RESET_NS, START_NS, digital, next_edge  # noqa: E402
from sarmeas.codes import CaptureError, ideal_code, read_codes  # noqa: E402
from sarmeas.waves import crossings, level_at  # noqa: E402
from sarmeas.model import FigureError, parse_figures, read_code_file  # noqa: E402
from sarmeas.sine import SineError, by_direction, excess_error, sine_fit  # noqa: E402
from sarmeas.spectrum import sndr_db  # noqa: E402
from sarmeas.table import TableError, read_table  # noqa: E402

# The fixture's clock runs at 166.67 ns, a little longer than 1/6 MHz, and
# the sine is made coherent with that period, so that both parts of a
# record land on the same grid of phases.
CLOCK_NS = 166.67
CLOCK_HIGH_NS = 82.33
CONVERSION_NS = 12 * CLOCK_NS
INPUT_CHECK_MV = 1.0
HELD_NS = 40.0
SETTLE_NS = 2.0
DECISIONS = 8

# One sample sits just above mid-scale on the falling slope, where a level
# that the input leaves on a comparator source node in the last 83 ns
# before sampling would flip the MSB decision.
MEMORY_SAMPLE = 8
MEMORY_LSB = 1.6


# --------------------------------------------------------------------------
# corner
# --------------------------------------------------------------------------
def corner(blocks):
    """Header, netlist and model files of a model_spectrum run, and its parameters."""
    run = {"header": blocks / "header.spice", "netlist": blocks / "cells.spice",
           "params": blocks / "model" / "sine.params", "executable": blocks / "model" / "sar_model.vvp"}
    missing = [str(path) for path in run.values() if not path.is_file()]
    if missing:
        raise BenchError("not found: " + ", ".join(missing) + "; run model_spectrum at the corner first")
    text = run["header"].read_text()
    for name in ("vdd", "dvdd", "vrefp", "vrefn", "vcm"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{run['header']}: no .param {name}")
        run[name] = float(found.group(1))
    found = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{run['header']}: no .temp")
    run["temp"] = float(found.group(1))
    run["corner"] = text.splitlines()[0].lstrip("* ").strip()
    return run


# --------------------------------------------------------------------------
# stimulus
# --------------------------------------------------------------------------
def timing(conversions):
    """Nominal first sampling instant and stop time, ns.

    START is taken at the first clock edge after it rises, and TRK falls
    at the falling clock edge 2.5 periods later.
    """
    opening = next_edge(START_NS)
    first_fall = opening + 2 * CLOCK_NS + 1.0 + CLOCK_HIGH_NS + 0.5 * EDGE
    stop = opening + conversions * CONVERSION_NS + CLOCK_NS
    return first_fall, stop


def start_phase(run, options):
    """Phase of sample 0 that puts the memory sample MEMORY_LSB above mid-scale, falling."""
    full_scale = run["vrefp"] - run["vrefn"]
    amplitude = full_scale * 10 ** (options.dbfs / 20)
    offset = math.asin(MEMORY_LSB * 2 * full_scale / 256 / amplitude)
    return (math.pi - offset - 2 * math.pi * options.cycles * MEMORY_SAMPLE / options.samples) % (2 * math.pi)


def sine_phase(sample, options):
    return 2 * math.pi * options.cycles * sample / options.samples + options.phase


def stimulus(run, options, first_sample, conversions):
    """Sources of one part, whose first conversion takes sample first_sample."""
    first_fall, stop = timing(conversions)
    frequency = options.cycles / (options.samples * CONVERSION_NS * 1e-9)
    amplitude = (run["vrefp"] - run["vrefn"]) * 10 ** (options.dbfs / 20)
    degrees = math.degrees(sine_phase(first_sample, options) - 2 * math.pi * frequency * first_fall * 1e-9) % 360.0
    lines = [
        f"VINP vinp_src 0 SIN({{vcm}} {amplitude / 2:.9f} {frequency:.6f} 0 0 {degrees:.6f})",
        f"VINN vinn_src 0 SIN({{vcm}} {amplitude / 2:.9f} {frequency:.6f} 0 0 {(degrees + 180.0) % 360.0:.6f})",
        f"VSTART start_src 0 {digital(False, [START_NS])}",
        f"VPD pd_src 0 {digital(True, [RESET_NS])}",
        f".csparam tstop = {stop * 1e-9:.6g}",
        f".csparam conversions = {conversions}",
        ".csparam digital = {dvdd}",
    ]
    source = {"frequency": frequency, "amplitude": amplitude, "radians": math.radians(degrees)}
    return "\n".join(lines) + "\n", source


def source_voltage(source, seconds):
    return source["amplitude"] * np.sin(2 * np.pi * source["frequency"] * np.asarray(seconds) + source["radians"])


# --------------------------------------------------------------------------
# transistors
# --------------------------------------------------------------------------
def shares(options):
    """First sample and sample count of each part."""
    bounds = [round(index * options.samples / options.parts) for index in range(options.parts + 1)]
    return [(bounds[index], bounds[index + 1] - bounds[index]) for index in range(options.parts)]


def part_deck(run, options, index):
    """Deck and source of one part, whose warm-up conversion takes the sample before its share."""
    first, count = shares(options)[index]
    folder = options.folder / f"part{index}"
    folder.mkdir(parents=True, exist_ok=True)
    text, source = stimulus(run, options, first - 1, count + 1)
    (folder / "sine_stimulus.spice").write_text(text)

    setting = {"header": run["header"], "netlist": run["netlist"], "dir": options.folder}
    lines = []
    for line in deck(BENCHES / "sine.sp", setting, klu=False).splitlines():
        if re.match(r"\s*\.include\s+\S*sine_stimulus\.spice\s*$", line):
            line = f".include {folder / 'sine_stimulus.spice'}"
        lines.append(line)
    return "\n".join(lines) + "\n", source


def decisions(table, record, threshold, lsb):
    """Top-plate difference before each comparator clock of a conversion, in LSB, MSB first."""
    time = table["time"]
    strobes = crossings(time, table["ckc"], threshold)
    strobes = strobes[(strobes > record["sample"]) & (strobes < record["eoc"])]
    if len(strobes) != DECISIONS:
        raise CaptureError(f"{len(strobes)} comparator clocks in the conversion sampled at {record['sample']:.4g} s")
    return level_at(time, table["topp"] - table["topn"], strobes - SETTLE_NS * 1e-9) / lsb


def part(run, options, index, text, source):
    """One ngspice run: a warm-up conversion, then its share of the record."""
    first, count = shares(options)[index]
    folder = options.folder / f"part{index}"
    setting = {"header": run["header"], "netlist": run["netlist"], "dir": options.folder}
    if not options.tables_only:
        ngspice(f"part{index}", text, setting, [])
    try:
        falls = parse_figures((folder / f"part{index}.log").read_text(),
                              [f"trk_fall_{number}" for number in range(1, count + 2)])
    except (FigureError, OSError) as error:
        raise BenchError(f"part {index}: {error}") from error

    lsb = 2 * (run["vrefp"] - run["vrefn"]) / 256
    threshold = 0.5 * run["dvdd"]
    try:
        table = read_table(folder / "sine.txt")
        records = read_codes(table, threshold)
        if len(records) != count + 1:
            raise CaptureError(f"{len(records)} conversions, {count + 1} expected")
        residues = [decisions(table, record, threshold, lsb) for record in records[1:]]
    except (CaptureError, TableError) as error:
        raise BenchError(f"part {index}: {error}") from error

    instants = np.array([falls[f"trk_fall_{number}"] for number in range(1, count + 2)])
    if np.any(np.abs(instants - [record["sample"] for record in records]) > 1e-9):
        raise BenchError(f"part {index}: the measured TRK falls are not those of the conversions")
    spacing = np.diff(instants) * 1e9
    if np.any(np.abs(spacing - CONVERSION_NS) > 1.0):
        raise BenchError(f"part {index}: sampling instants {spacing.round(2)} ns apart")
    drawn = np.interp(instants, table["time"], table["vinp_src"] - table["vinn_src"])
    if np.max(np.abs(drawn - source_voltage(source, instants))) * 1e3 > INPUT_CHECK_MV:
        raise BenchError(f"part {index}: the simulated input departs from the sine")

    steps = np.arange(len(instants))
    delay = float(np.mean(instants - steps * CONVERSION_NS * 1e-9)) - timing(1)[0] * 1e-9
    held = level_at(table["time"], table["topp"] - table["topn"], instants + HELD_NS * 1e-9)

    # The warm-up conversion is dropped.
    return {"samples": list(range(first, first + count)), "codes": [record["code"] for record in records[1:]],
            "vin": source_voltage(source, instants[1:]), "held": held[1:], "residues": residues, "delay": delay}


# --------------------------------------------------------------------------
# model
# --------------------------------------------------------------------------
def model_codes(run, options, delay):
    """Model codes and held differences, with the sine moved by the transistors' TRK delay."""
    folder = options.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "sine.params"
    parameters.write_text(run["params"].read_text())
    amplitude = (run["vrefp"] - run["vrefn"]) * 10 ** (options.dbfs / 20)
    frequency = options.cycles / (options.samples * CONVERSION_NS * 1e-9)
    phase = options.phase + 2 * math.pi * frequency * delay
    command = ["vvp", "-n", str(run["executable"]), f"+model_params={parameters.name}", "+codes=sine.codes",
               "+held=sine.held", "+input=sine", f"+samples={options.samples}", f"+cycles={options.cycles}",
               f"+amplitude={amplitude:.9f}", f"+phase={phase:.9f}"]
    with open(folder / "sine.log", "w") as log:
        if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError(f"model: vvp failed, see {folder}/sine.log")
    try:
        codes = read_code_file(folder / "sine.codes", options.samples)
        held = np.loadtxt(folder / "sine.held", ndmin=1)
    except (CaptureError, OSError, ValueError) as error:
        raise BenchError(f"model: {error}") from error
    if held.size < options.samples:
        raise BenchError(f"model: {held.size} held samples, {options.samples} expected")
    return codes, held[:options.samples]


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------
def wrong_decisions(residues, codes, least=0.1):
    """Decisions against the sign of a top-plate difference larger than least (LSB)."""
    count, worst = 0, 0.0
    for levels, code in zip(residues, codes):
        for index, level in enumerate(levels):
            bit = (code >> (DECISIONS - 1 - index)) & 1
            if abs(level) > least and (level > 0) != bool(bit):
                count += 1
                worst = max(worst, abs(level))
    return count, worst


def figures(run, options, record, model, model_held):
    full_scale = run["vrefp"] - run["vrefn"]
    lsb_mv = 2e3 * full_scale / 256
    transistor, ideal, held = record["codes"], record["ideal"], record["held"]
    phase = np.array([sine_phase(sample, options) for sample in range(options.samples)])
    level, slope = np.sin(phase), np.cos(phase)
    cycles, samples = options.cycles, options.samples

    print(f"corner = {run['corner']}")
    print(f"samples = {samples}")
    print(f"cycles = {cycles}")
    print(f"sine_khz = {cycles / samples / CONVERSION_NS * 1e6:.3f}")
    print(f"trk_delay_ns = {1e9 * record['delay']:.3f}")
    print(f"sndr_transistor_db = {sndr_db(transistor):.3f}")
    print(f"sndr_model_db = {sndr_db(model):.3f}")
    print(f"sndr_ideal_db = {sndr_db(ideal):.3f}")
    print(f"excess_transistor_mv = {lsb_mv * excess_error(transistor, ideal, cycles, samples):.3f}")
    print(f"excess_model_mv = {lsb_mv * excess_error(model, ideal, cycles, samples):.3f}")
    print(f"codes_differ = {int(np.count_nonzero(transistor != model))}")

    # Residuals from each record's own sine, less the ideal quantiser's
    quantised = sine_fit(ideal, cycles, samples)[0]
    for name, codes in (("transistor", transistor), ("model", model)):
        groups = by_direction(sine_fit(codes, cycles, samples)[0] - quantised, slope, level)
        for group, (mean, count) in groups.items():
            print(f"{name}_{group}_lsb = {mean:.3f}")

    # Held top-plate difference HELD_NS after each sampling instant
    for name, values in (("transistor", held), ("model", model_held)):
        residual, amplitude = sine_fit(values, cycles, samples)
        print(f"held_dist_{name}_mv = {1e3 * np.sqrt(np.mean(residual ** 2)):.3f}")
        print(f"held_amplitude_{name}_v = {amplitude:.5f}")
        for group, (mean, count) in by_direction(residual / (1e-3 * lsb_mv), slope, level).items():
            print(f"held_{name}_{group}_lsb = {mean:.3f}")
    difference = 1e3 * (held - model_held)
    print(f"held_difference_mv = {np.sqrt(np.mean((difference - difference.mean()) ** 2)):.3f}")

    count, worst = wrong_decisions(record["residues"], transistor)
    print(f"wrong_decisions = {count}")
    print(f"wrong_worst_lsb = {worst:.3f}")
    print(f"memory_code = {transistor[MEMORY_SAMPLE]}")
    print(f"memory_err_lsb = {transistor[MEMORY_SAMPLE] - ideal[MEMORY_SAMPLE]}")
    print(f"memory_msb_residue_lsb = {record['residues'][MEMORY_SAMPLE][0]:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="coherent sine on the whole circuit and on the model")
    parser.add_argument("--blocks", required=True, type=pathlib.Path, help="a model_spectrum run folder of one corner")
    parser.add_argument("--folder", required=True, type=pathlib.Path)
    parser.add_argument("--samples", type=int, default=33)
    parser.add_argument("--cycles", type=int, default=16)
    parser.add_argument("--dbfs", type=float, default=-0.5)
    parser.add_argument("--parts", type=int, default=2, help="ngspice runs, each with a warm-up conversion")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, 1 or 2")
    parser.add_argument("--tables-only", action="store_true", help="read the tables of an earlier run in FOLDER")
    options = parser.parse_args(argv)
    options.folder = options.folder.resolve()

    try:
        if math.gcd(options.cycles, options.samples) != 1 or options.samples % 2 == 0:
            raise BenchError("samples must be odd and prime to cycles, or half the record mirrors the other")
        if not 0 <= MEMORY_SAMPLE < options.samples or options.samples < 2 * options.parts:
            raise BenchError("too few samples for the parts and the memory sample")
        run = corner(options.blocks.resolve())
        options.phase = start_phase(run, options)
        decks = [part_deck(run, options, index) for index in range(options.parts)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(2, options.jobs))) as pool:
            parts = list(pool.map(lambda index: part(run, options, index, *decks[index]), range(options.parts)))
        delays = [result["delay"] for result in parts]
        if max(delays) - min(delays) > 0.2e-9:
            raise BenchError(f"the parts sample {1e9 * (max(delays) - min(delays)):.2f} ns apart in phase")
        model, model_held = model_codes(run, options, float(np.mean(delays)))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    order = np.concatenate([result["samples"] for result in parts])
    if sorted(order) != list(range(options.samples)):
        print("error: the parts do not cover the record", file=sys.stderr)
        return 1
    arranged = np.argsort(order)
    record = {name: np.concatenate([result[name] for result in parts])[arranged] for name in ("codes", "vin", "held")}
    record["residues"] = [levels for result in parts for levels in result["residues"]]
    record["residues"] = [record["residues"][index] for index in arranged]
    record["delay"] = float(np.mean(delays))
    record["ideal"] = ideal_code(record["vin"], run["vrefp"] - run["vrefn"])

    with open(options.folder / "samples.txt", "w") as table:
        table.write("sample level slope vin_mv held_mv model_held_mv ideal transistor model\n")
        for sample in range(options.samples):
            phase = sine_phase(sample, options)
            table.write(f"{sample} {math.sin(phase):.4f} {math.cos(phase):.4f} {1e3 * record['vin'][sample]:.3f} "
                        f"{1e3 * record['held'][sample]:.3f} {1e3 * model_held[sample]:.3f} "
                        f"{record['ideal'][sample]} {record['codes'][sample]} {model[sample]}\n")
    try:
        figures(run, options, record, model, model_held)
    except (SineError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
