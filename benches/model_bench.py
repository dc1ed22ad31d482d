#!/usr/bin/env python3
# ==========================================================================
# model_bench.py    block runs, transistor dc8 and the model, one corner
# ==========================================================================
"""Run from the project root by signoff, with the SIGNOFF_ variables set."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from sarmeas.codes import CaptureError, read_codes  # noqa: E402
from sarmeas.model import (  # noqa: E402
    FigureError,
    agreement,
    missing_codes,
    inl_from_dnl,
    parse_figures,
    read_code_file,
    worst_inl,
)
from sarmeas.spectrum import dnl_from_ramp, sndr_db, worst_dnl  # noqa: E402
from sarmeas.table import TableError, read_table  # noqa: E402

BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from sar_stimulus import DC8_INPUTS, differential  # noqa: E402

LEAVES = {"sar_sampler", "sar_cdac", "sar_driver", "sar_park", "sar_comparator"}
MODEL_SOURCES = ["model/sar_model_tb.sv", "model/sar_model.sv", "rtl/sar_ctrl.sv", "rtl/sar_clock_gate.sv"]

DC_CODES = tuple(code for code, _ in DC8_INPUTS)
SINE_SAMPLES = 1024
SINE_CYCLES = 511
SINE_DBFS = -0.5
RAMP_HITS = 32
RAMP_OVER = 1.02
DECIDE_MV = (0.1, 0.4, 2.0, 10.0, 100.0, 1000.0)
HOLD_POINTS = 6
APERTURE_POINTS = 3
TRACK_LEVELS = [round(0.4 + 0.1 * index, 1) for index in range(11)]
UNDECIDED_NS = 1000.0
SEED = 1

# One unit's relative capacitance mismatch: 2.8 % over the square root of
# its area in um^2, from czero in sky130_fd_pr__cap_mim_m3_1.model.spice
# (the MC_MM_SWITCH term).
MIM_MISMATCH_PCT_UM = 2.8

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# corner
# --------------------------------------------------------------------------
def corner():
    names = ["DIR", "HEADER", "NETLIST", "CORNER", "TEMP", "DVDD", "VREFP", "VREFN", "VCM"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("not set: " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    settings = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("temp", "dvdd", "vrefp", "vrefn", "vcm"):
        settings[name] = float(settings[name])
    settings["dir"] = pathlib.Path(settings["dir"])
    return settings


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------
def deck(source, run, control=None, before_end=None, params=None, klu=True):
    """A block deck on the corner's header and netlist.

    Leaf cells come from the netlist, so their includes are dropped. Other
    includes get absolute paths, and the controller's d_cosim file is
    copied with the project root in place of $ROOT.
    """
    lines = source.read_text().splitlines()
    text = [lines[0], f".include {run['header']}", f".include {run['netlist']}"]

    # KLU gives the same figures in about two thirds of the time, but it
    # breaks .noise.
    if klu:
        text.append(".option klu")
    for name, value in (params or {}).items():
        text.append(f".csparam {name} = {value}")
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            path = (source.parent / found.group(1)).resolve()
            if path.parent.name == "analog" and path.stem in LEAVES:
                continue
            if path.name == "sar_ctrl_cosim.spice":
                path = run["dir"] / path.name
                path.write_text(source_with_root(found.group(1), source))
            line = f".include {path}"
        if control is not None and line.strip().lower() == ".control":
            text += control.strip().splitlines() + [".end"]
            break
        if before_end is not None and line.strip().lower() == ".endc":
            text += before_end.strip().splitlines()
        text.append(line)
    return "\n".join(text) + "\n"


def source_with_root(name, source):
    return (source.parent / name).read_text().replace("$ROOT", str(ROOT))


def ngspice(name, text, run, required):
    """Run one deck in a folder of its own and return its figures."""
    folder = run["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    output = (folder / f"{name}.log").read_text()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {folder}/{name}.log")
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    try:
        return parse_figures(output, required)
    except FigureError as error:
        raise BenchError(f"{name}: {error}") from error


# --------------------------------------------------------------------------
# block runs
# --------------------------------------------------------------------------
def comparator_offset(run):
    return ngspice("offset", deck(BENCHES / "comp_offset.sp", run), run, ["offset_mv"])


def comparator_noise(run):
    return ngspice("noise", deck(BENCHES / "comp_noise.sp", run, klu=False), run, ["noise_mv"])


def array_capacitances(run):
    banks = "\n".join(
        f"  let bank_ff = c_bank[{6 - bit}]*1e15\n  echo \"cbank{bit}_ff = $&bank_ff\"" for bit in range(6, -1, -1))
    extra = f"""
if ok > 0
  let cp_mean_ff = c_p_mean*1e15
  echo "cp_mean_ff = $&cp_mean_ff"
{banks}
end
"""
    names = ["cp_ff", "cp_mean_ff", "cunit_ff", "ct_ff", "cp_units"] + [f"cbank{bit}_ff" for bit in range(7)]
    return ngspice("cdac", deck(BENCHES / "cdac_cp.sp", run, before_end=extra), run, names)


def tracking(run):
    lines = []
    for index in range(len(TRACK_LEVELS)):
        lines.append(f"  let tau_one = taus[{index}]")
        lines.append(f"  echo \"track_ns_{index + 1} = $&tau_one\"")
    extra = "if ok > 0\n" + "\n".join(lines) + "\nend\n"
    names = ["tau_ns", "tau_spread_ns"] + [f"track_ns_{index + 1}" for index in range(len(TRACK_LEVELS))]
    return ngspice("track", deck(BENCHES / "sampler_tau.sp", run, before_end=extra), run, names)


def held_error(run):
    lines = []
    for index in range(HOLD_POINTS):
        lines += [f"  let hold_one = levels[{index}]", f"  echo \"hold_v_{index + 1} = $&hold_one\"",
                  f"  let hold_one = hold_mv[{index}]", f"  echo \"hold_mv_{index + 1} = $&hold_one\""]
    extra = "if ok > 0\n" + "\n".join(lines) + "\nend\n"
    names = ["hold_spread_mv", "kick_spread_mv"]
    names += [f"hold_{kind}_{index + 1}" for index in range(HOLD_POINTS) for kind in ("v", "mv")]
    return ngspice("hold", deck(BENCHES / "sampler_hold.sp", run, before_end=extra), run, names)


def sampler_aperture(run, figures):
    """Time from the TRK fall to the switch opening at each level: the
    tracking time constant less the lag of a sample held from a ramp."""
    lines = []
    for index in range(APERTURE_POINTS):
        lines += [f"  let lag_one = levels[{index}]", f"  echo \"lag_v_{index + 1} = $&lag_one\"",
                  f"  let lag_one = lag_ns[{index}]", f"  echo \"lag_ns_{index + 1} = $&lag_one\""]
    extra = "if ok > 0\n" + "\n".join(lines) + "\nend\n"
    names = ["lag_spread_ns"] + [f"lag_{kind}_{index + 1}" for index in range(APERTURE_POINTS) for kind in ("v", "ns")]
    lags = ngspice("aperture", deck(BENCHES / "sampler_aperture.sp", run, before_end=extra), run, names)

    levels = TRACK_LEVELS
    taus = [figures[f"track_ns_{index}"] for index in range(1, len(TRACK_LEVELS) + 1)]
    for index in range(1, APERTURE_POINTS + 1):
        level = lags[f"lag_v_{index}"]
        aperture = interpolate(level, levels, taus) - lags[f"lag_ns_{index}"]
        if aperture < 0:
            raise BenchError(f"aperture: a sample at {level:.2f} V lags more than the tracking time constant")
        lags[f"aperture_v_{index}"] = level
        lags[f"aperture_ns_{index}"] = aperture
    return lags


def interpolate(x, xs, ys):
    if not all(later > earlier for earlier, later in zip(xs, xs[1:])):
        raise BenchError("the tracking levels do not rise")
    if x <= xs[0]:
        return ys[0]
    for index in range(1, len(xs)):
        if x <= xs[index]:
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[-1]


SETTLE_CONTROL = """
.control
set num_threads=1
save v(top) v(en6)
tran 0.1n 1400n 0 0.2n
let half = supply/2

* Bank 64 moves to VREFN at the first enable edge and from VCM to VREFP at
* the second. Each step is read between 1/e and 1/e^3 of its size for the
* time constant, and the dead time is what remains before 1/e.
foreach edge 1 2
  let t_edge = -1
  meas tran t_edge WHEN v(en6)=$&half RISE=$edge TD=350n
  let t_from = t_edge - 20n
  let t_to = t_edge - 2n
  let t_late = t_edge + 180n
  let t_end = t_edge + 200n
  let v_start = -1
  let v_final = -1
  meas tran v_start AVG v(top) FROM=$&t_from TO=$&t_to
  meas tran v_final AVG v(top) FROM=$&t_late TO=$&t_end
  let step = v_final - v_start
  let level_a = v_final - step*exp(-1)
  let level_b = v_final - step*exp(-3)
  let t_a = -1
  let t_b = -1
  meas tran t_a WHEN v(top)=$&level_a CROSS=1 TD=$&t_edge
  meas tran t_b WHEN v(top)=$&level_b CROSS=1 TD=$&t_edge
  if t_edge < 0 | v_start < 0 | v_final < 0 | abs(step) < 0.1 | t_a < t_edge | t_b < t_a
    echo "error: step $edge of bank 64 could not be measured"
  else
    let tau = (t_b - t_a)/2*1e9
    let delay = (t_a - t_edge)*1e9 - tau
    echo "tau_dac_ns_$edge = $&tau"
    echo "dac_delay_ns_$edge = $&delay"
  end
end
.endc
"""


def settling(run):
    names = ["tau_dac_ns_1", "tau_dac_ns_2", "dac_delay_ns_1", "dac_delay_ns_2"]
    return ngspice("settle", deck(BENCHES / "driver_settle.sp", run, control=SETTLE_CONTROL), run, names)


def decision_control():
    """Decision time at each input above the offset, positive side."""
    lines = [
        ".control",
        "set num_threads=1",
        "save ckc outp outn",
        "option reltol=1e-4 chgtol=1e-15",
        "let half = supply/2",
        "let clock_half = digital/2",
    ]
    for index, millivolts in enumerate(DECIDE_MV, start=1):
        lines += [
            f"let vd = {millivolts}m + offset",
            "let vplus = common + vd/2",
            "let vminus = common - vd/2",
            "alter vinp dc = $&vplus",
            "alter vinn dc = $&vminus",
            "tran 10p 300n 0 20p",
            "let t_clock = -1",
            "let t_fall = -1",
            "let t_win = -1",
            "let v_lose = -1",
            "meas tran t_clock WHEN v(ckc)=$&clock_half RISE=1 TD=170n",
            "meas tran t_fall WHEN v(ckc)=$&clock_half FALL=1 TD=170n",
            "meas tran v_lose MAX v(outn) FROM=170n TO=300n",
            "meas tran t_win WHEN v(outp)=$&half RISE=1 TD=170n",
            "if t_clock < 0 | t_fall < t_clock | v_lose < 0",
            f"  echo \"error: no clock or output at {millivolts} mV\"",
            "end",
            "if v_lose > half",
            f"  echo \"error: the wrong output rose at {millivolts} mV\"",
            "end",
            f"echo \"decide_mv_{index} = {millivolts}\"",
            "if t_win > t_clock & t_win < t_fall",
            "  let t_one = (t_win - t_clock)*1e9",
            f"  echo \"decide_ns_{index} = $&t_one\"",
            "else",
            f"  echo \"decide_ns_{index} = {UNDECIDED_NS}\"",
            "end",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def decision_time(run, offset_mv):
    names = [f"decide_{kind}_{index}" for index in range(1, len(DECIDE_MV) + 1) for kind in ("mv", "ns")]
    text = deck(BENCHES / "comp_delay.sp", run, control=decision_control(), params={"offset": f"{offset_mv}m"})
    return ngspice("decide", text, run, names)


def unit_sigma_pct(run):
    """Mismatch of one unit from the array's unit size in the netlist."""
    netlist = pathlib.Path(run["netlist"]).read_text()
    found = re.search(r"^XU0_0\s.*\bw=([\d.]+)\s+l=([\d.]+)", netlist, re.MULTILINE)
    if not found:
        raise BenchError("no unit XU0_0 in the netlist's sar_cdac")
    width, length = float(found.group(1)), float(found.group(2))
    return MIM_MISMATCH_PCT_UM / math.sqrt(width * length)


# --------------------------------------------------------------------------
# whole circuit on transistors
# --------------------------------------------------------------------------
def transistor_codes(run):
    ngspice("dc8", deck(BENCHES / "dc8.sp", run), run, [])
    try:
        table = read_table(run["dir"] / "dc8" / "dc8.txt")
        records = read_codes(table, 0.5 * run["dvdd"])
    except (CaptureError, TableError) as error:
        raise BenchError(f"dc8: {error}") from error
    if len(records) != len(DC_CODES):
        raise BenchError(f"dc8: {len(records)} conversions, {len(DC_CODES)} expected")
    return [record["code"] for record in records]


# --------------------------------------------------------------------------
# model
# --------------------------------------------------------------------------
def model_parameters(run, figures):
    lines = [
        f"vrefp = {run['vrefp']}",
        f"vrefn = {run['vrefn']}",
        f"vcm = {run['vcm']}",
        f"temp_c = {run['temp']}",
        "ktc = 1",
        f"seed = {SEED}",
    ]
    lines += [f"{name} = {figures[name]}" for name in ("cunit_ff", "ct_ff", "offset_mv", "noise_mv")]
    lines += [f"cbank{bit}_ff = {figures[f'cbank{bit}_ff']}" for bit in range(7)]
    lines += [f"cp_ff = {figures['cp_mean_ff']}"]
    lines += [f"unit_sigma_pct = {figures['unit_sigma_pct']}"]
    lines += [f"tau_dac_ns = {figures['tau_dac_ns']}", f"dac_delay_ns = {figures['dac_delay_ns']}"]
    for index, level in enumerate(TRACK_LEVELS, start=1):
        lines += [f"track_v_{index} = {level}", f"track_ns_{index} = {figures[f'track_ns_{index}']}"]
    for index in range(1, HOLD_POINTS + 1):
        lines += [f"hold_v_{index} = {figures[f'hold_v_{index}']}", f"hold_mv_{index} = {figures[f'hold_mv_{index}']}"]
    for index in range(1, APERTURE_POINTS + 1):
        lines += [f"aperture_v_{index} = {figures[f'aperture_v_{index}']}",
                  f"aperture_ns_{index} = {figures[f'aperture_ns_{index}']:.4f}"]
    for index in range(1, len(DECIDE_MV) + 1):
        lines += [f"decide_mv_{index} = {figures[f'decide_mv_{index}']}",
                  f"decide_ns_{index} = {figures[f'decide_ns_{index}']}"]
    return "\n".join(lines) + "\n"


def simulate_model(run, name, parameters, arguments, expected):
    folder = run["dir"] / "model"
    (folder / f"{name}.params").write_text(parameters)
    command = ["vvp", "-n", str(folder / "sar_model.vvp"), f"+model_params={name}.params",
               f"+codes={name}.codes"] + arguments
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"model {name}: vvp exited with {status}, see {folder}/{name}.log")
    try:
        return read_code_file(folder / f"{name}.codes", expected)
    except CaptureError as error:
        raise BenchError(f"model {name}: {error}") from error


def build_model(run, figures):
    folder = run["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "sar_model.vvp")]
                           + [str(ROOT / source) for source in MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"model: iverilog failed: {build.stderr.strip()}")
    return model_parameters(run, figures)


def model_sine(run, parameters):
    amplitude = (run["vrefp"] - run["vrefn"]) * 10 ** (SINE_DBFS / 20)
    return simulate_model(run, "sine", parameters,
                          ["+input=sine", f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}",
                           f"+amplitude={amplitude:.9f}", "+phase=0.3"], SINE_SAMPLES)


def model_runs(run, figures):
    folder = run["dir"] / "model"
    parameters = build_model(run, figures)
    full_scale = run["vrefp"] - run["vrefn"]

    levels = [differential(point, full_scale) for point in DC8_INPUTS]
    (folder / "dc8.levels").write_text("".join(f"{level:.9f}\n" for level in levels))
    dc = simulate_model(run, "dc8", parameters, ["+input=dc", "+levels=dc8.levels"], len(DC_CODES))

    sine = model_sine(run, parameters)

    # The ramp moves 1/32 LSB a conversion, so a 2 ns input step loses
    # nothing and runs four times as fast.
    samples = 256 * RAMP_HITS
    ramp = simulate_model(run, "ramp", parameters,
                          ["+input=ramp", f"+samples={samples}", f"+from={-RAMP_OVER * full_scale:.9f}",
                           f"+to={RAMP_OVER * full_scale:.9f}", "+step_ns=2"], samples)
    return dc, sine, ramp


# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------
def block_figures(run):
    figures = {}
    figures.update(comparator_offset(run))
    figures.update(comparator_noise(run))
    figures.update(array_capacitances(run))
    figures.update(tracking(run))
    figures.update(held_error(run))
    figures.update(sampler_aperture(run, figures))
    figures.update(settling(run))
    figures.update(decision_time(run, figures["offset_mv"]))
    figures["unit_sigma_pct"] = unit_sigma_pct(run)

    # The slower of the two reference steps sets the model's driver.
    edge = 1 if figures["tau_dac_ns_1"] >= figures["tau_dac_ns_2"] else 2
    figures["tau_dac_ns"] = figures[f"tau_dac_ns_{edge}"]
    figures["dac_delay_ns"] = max(0.0, figures[f"dac_delay_ns_{edge}"])
    return figures


def spectrum_only():
    # The sndr_tt row and its planted array fault need no transistor
    # conversion, which is most of the full bench's run time.
    try:
        run = corner()
        figures = block_figures(run)
        sine = model_sine(run, build_model(run, figures))
        sndr = sndr_db(sine)
    except (BenchError, CaptureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.3f}")
    print(f"cp_units = {figures['cp_units']:.4f}")
    for bit in range(6, -1, -1):
        print(f"bank{bit}_units = {figures[f'cbank{bit}_ff'] / figures['cunit_ff']:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench at one signoff corner")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, 1 or 2")
    parser.add_argument("--spectrum-only", action="store_true",
                        help="block runs and the model's spectrum, without the transistor dc8")
    options = parser.parse_args(argv)

    if options.spectrum_only:
        return spectrum_only()

    try:
        run = corner()
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(2, options.jobs))) as pool:
            spice = pool.submit(transistor_codes, run)
            blocks = pool.submit(block_figures, run)
            figures = blocks.result()
            dc, sine, ramp = model_runs(run, figures)
            transistors = spice.result()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        agree, where = agreement(dc, transistors)
        sndr = sndr_db(sine)
        dnl = dnl_from_ramp(ramp, 8)
        inl = inl_from_dnl(dnl)
    except (CaptureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for number, (code, model_code, spice_code) in enumerate(zip(DC_CODES, dc, transistors), start=1):
        print(f"input{number}_code = {code}")
        print(f"model{number}_code = {model_code}")
        print(f"spice{number}_code = {spice_code}")
    print(f"agree_lsb = {agree}")
    print(f"agree_worst_input = {DC_CODES[where]}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb = {abs(worst_dnl(dnl)):.4f}")
    print(f"inl_lsb = {abs(worst_inl(inl)):.4f}")
    print(f"missing_codes = {missing_codes(ramp)}")

    print(f"offset_mv = {figures['offset_mv']:.4f}")
    print(f"noise_mv = {figures['noise_mv']:.4f}")
    print(f"cp_units = {figures['cp_units']:.4f}")
    print(f"cp_mean_ff = {figures['cp_mean_ff']:.3f}")
    print(f"cunit_ff = {figures['cunit_ff']:.3f}")
    print(f"ct_ff = {figures['ct_ff']:.3f}")
    for bit in range(6, -1, -1):
        print(f"bank{bit}_units = {figures[f'cbank{bit}_ff'] / figures['cunit_ff']:.4f}")
    print(f"unit_sigma_pct = {figures['unit_sigma_pct']:.4f}")
    print(f"tau_ns = {figures['tau_ns']:.3f}")
    print(f"tau_spread_ns = {figures['tau_spread_ns']:.3f}")
    print(f"hold_spread_mv = {figures['hold_spread_mv']:.3f}")
    print(f"kick_spread_mv = {figures['kick_spread_mv']:.3f}")
    apertures = [figures[f"aperture_ns_{index}"] for index in range(1, APERTURE_POINTS + 1)]
    print(f"aperture_ns = {max(apertures):.3f}")
    print(f"aperture_spread_ns = {max(apertures) - min(apertures):.3f}")
    print(f"tau_dac_ns = {figures['tau_dac_ns']:.3f}")
    print(f"dac_delay_ns = {figures['dac_delay_ns']:.3f}")
    for index, millivolts in enumerate(DECIDE_MV, start=1):
        label = f"{millivolts:g}".replace(".", "p")
        print(f"decide_ns_{label}mv = {figures[f'decide_ns_{index}']:.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
