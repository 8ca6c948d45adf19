#!/usr/bin/env python3
"""hatsense model evaluation"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "model" / "model_tb.sv",
    ROOT / "model" / "hatsense_model.sv",
    ROOT / "rtl" / "hs_decim.sv",
]
SWEEP_C = [float(t) for t in range(-40, 130, 5)]
TRIM_NOMINAL = 32
TRIM_TEMPERATURE_C = 27.0
RESOLUTION_SEEDS = range(1, 31)
# Trim procedure of the datasheet: the mean of four fine conversions at 27 C,
# with the die within 0.1 C of 27 C, repeated for 30 noise seeds
TRIM_CONVERSIONS = 4
TRIM_SEEDS = range(1, 31)
DIE_ERROR_C = 0.1
FINE_STEP_C = 1.0
COARSE_STEP_C = 0.25
WORKERS = 3
FINE, COARSE = 1, 0
FULL_SCALE = 4096

KEYS = (
    [f"vbe1_c{i}" for i in range(4)]
    + [f"vbep_c{i}" for i in range(4)]
    + ["power1_c0", "power1_c1", "powerp_c0", "powerp_c1", "rth", "ideality"]
    + [f"trim_scale_{i:02d}" for i in range(64)]
    + ["c_vbe", "c_ptat", "c_int", "c_par", "ota_gain", "ota_offset", "quant_offset", "noise_sigma"]
    + ["delta_00", "delta_01", "delta_10", "delta_11", "swap_offset", "reset_offset"]
)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

FIELDS = {
    "conv": {
        "index": int, "temperature": float, "trim": int, "range": int, "code": int,
        "ones": int, "chop": int, "v": float, "residue_step": float, "corrected": float,
        "cycles": int,
    },
    "record": {
        "temperature": float, "trim": int, "count": int, "chop": int, "v": float,
        "residue_step": float, "corrected": float, "bits": str,
    },
    "model": {"corner": str, "seed": int, "noise_scale": float},
    "trace": {"cycle": int, "v": float, "bs": int, "chop": int},
    "end": {"conversions": int, "records": int},
}


class ModelError(RuntimeError):
    pass


def progress(text):
    print(f"evaluate: {text}", file=sys.stderr, flush=True)


def read_params(path):
    """Parameter file as a dict, checked as strictly as the model checks it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    values, corner = {}, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) != 2:
            raise ModelError(f"{path}:{number}: not 'name value': {raw!r}")
        name, text = line
        if name == "corner":
            if corner is not None:
                raise ModelError(f"{path}:{number}: corner given twice")
            corner = text
            continue
        if name not in KEYS:
            raise ModelError(f"{path}:{number}: unknown key {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: key {name} given twice")
        if not NUMBER.match(text):
            raise ModelError(f"{path}:{number}: value {text!r} of {name} is not a number")
        values[name] = float(text)
    missing = [k for k in KEYS if k not in values]
    if missing:
        raise ModelError(f"{path}: missing keys {', '.join(missing)}")
    values["corner"] = corner or "none"
    return values


def write_params(values, path, note="Parameter file written by model/evaluate.py"):
    lines = [f"# {note}"]
    if values.get("corner", "none") != "none":
        lines.append(f"corner {values['corner']}")
    lines += [f"{k} {values[k]!r}" for k in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


# Compile once per work folder and process
_compiled = {}


def compile_testbench(folder):
    folder = Path(folder).resolve()
    if folder in _compiled:
        return _compiled[folder]
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model_tb.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "model_tb", "-o", str(output)] + [str(s) for s in SOURCES],
        capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    _compiled[folder] = output
    return output


def parse_line(line):
    tag, _, rest = line.partition(" ")
    fields = FIELDS[tag]
    values = {}
    for token in rest.split():
        name, equals, text = token.partition("=")
        if not equals or name not in fields or name in values:
            raise ModelError(f"garbled testbench line: {line!r}")
        try:
            values[name] = fields[name](text)
        except ValueError:
            raise ModelError(f"garbled value {token!r} in testbench line: {line!r}") from None
        if fields[name] is float and not math.isfinite(values[name]):
            raise ModelError(f"value {token!r} is not finite: {line!r}")
    return tag, values


def run_testbench(params, folder, plusargs):
    """Run the testbench once, return its model, conv, record and end lines."""
    vvp = compile_testbench(folder)
    params = Path(params).resolve()
    command = ["vvp", "-n", str(vvp), f"+params={params}"]
    command += [f"+{name}" if value is True else f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=Path(folder))
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"vvp failed ({result.returncode}): {' '.join(command)}\n{text}")
    lines = {tag: [] for tag in FIELDS}
    for line in result.stdout.splitlines():
        tag = line.partition(" ")[0]
        if tag in FIELDS:
            lines[tag].append(parse_line(line)[1])
    if len(lines["model"]) != 1 or len(lines["end"]) != 1:
        raise ModelError(f"testbench output lacks its model or end line:\n{text}")
    return lines


def format_temperatures(temperatures):
    return ",".join(f"{t:.6g}" for t in temperatures)


def run_conversions(params, folder, temperatures, trim=TRIM_NOMINAL, fine=True, count=1,
                    seed=1, noise_scale=1.0):
    """Conversions back to back, count at each temperature, in one vvp run."""
    lines = run_testbench(params, folder, {
        "temps": format_temperatures(temperatures), "trim": int(trim),
        "range": FINE if fine else COARSE, "count": int(count), "seed": int(seed),
        "noise_scale": repr(float(noise_scale)),
    })
    conversions = lines["conv"]
    expected = len(temperatures) * count
    if len(conversions) != expected or lines["end"][0].get("conversions") != expected:
        raise ModelError(f"expected {expected} conversions, the testbench gave {len(conversions)}")
    for index, line in enumerate(conversions):
        target = temperatures[index // count]
        if abs(line["temperature"] - target) > 1e-5 or line["trim"] != trim:
            raise ModelError(f"conversion {index} ran at {line['temperature']} C code {line['trim']}, "
                             f"not {target} C code {trim}")
    return conversions


def record(params, temperature, folder, trim=TRIM_NOMINAL, seed=1, noise_scale=0.0, chop_cycle=100,
           trace=False):
    """200-cycle record with the stimulus of the transistor record.

    With trace, the result's "trace" holds v held in ph1 of every cycle, from
    the first cycle of the record on.
    """
    plusargs = {"record": True, "temperature": f"{temperature:.6g}", "trim": int(trim),
                "seed": int(seed), "noise_scale": repr(float(noise_scale)), "chop_cycle": int(chop_cycle)}
    if trace:
        plusargs["trace"] = True
    lines = run_testbench(params, folder, plusargs)
    if len(lines["record"]) != 1 or lines["end"][0].get("records") != 1:
        raise ModelError("the testbench gave no record line")
    result = lines["record"][0]
    if len(result["bits"]) != 200 or result["bits"].count("1") != result["count"]:
        raise ModelError("record bits do not match its count")
    if trace:
        result["trace"] = [line["v"] for line in lines["trace"]]
    return result


def worst_error(temperatures, readings):
    """Largest |reading - T| and the temperature where it occurs."""
    errors = np.abs(np.asarray(readings, float) - np.asarray(temperatures, float))
    if errors.size == 0:
        raise ModelError("no readings to judge")
    index = int(np.argmax(errors))
    return float(errors[index]), float(temperatures[index])


def reading(transfer, code):
    return transfer["a_c"] * code / FULL_SCALE + transfer["b_c"]


def fit_transfer(params, folder):
    """Straight-line fit T = A*mu + B on the model at code 32 without noise."""
    progress("transfer sweep, noise off, code 32")
    sweep = run_conversions(params, folder, SWEEP_C, noise_scale=0.0)
    mu = np.array([c["corrected"] for c in sweep]) / FULL_SCALE
    temperatures = np.array(SWEEP_C)
    a, b = np.polyfit(mu, temperatures, 1)
    fitted = a * mu + b

    # Take the residual, target and trim step at 27 C, codes 32 and 33
    progress("27 C at codes 32 and 33")
    at_27 = {}
    for code in (TRIM_NOMINAL, TRIM_NOMINAL + 1):
        at_27[code] = run_conversions(params, folder, [TRIM_TEMPERATURE_C], trim=code, noise_scale=0.0)[0]
    corrected_27 = {code: a * c["corrected"] / FULL_SCALE + b for code, c in at_27.items()}
    transfer = {
        "a_c": float(a),
        "b_c": float(b),
        "residual_27_c": float(corrected_27[TRIM_NOMINAL] - TRIM_TEMPERATURE_C),
        "max_fit_residual_c": float(np.max(np.abs(fitted - temperatures))),
        "target_c": float(a * at_27[TRIM_NOMINAL]["code"] / FULL_SCALE + b),
        "target_code": int(at_27[TRIM_NOMINAL]["code"]),
        "trim_step_c": float(corrected_27[TRIM_NOMINAL + 1] - corrected_27[TRIM_NOMINAL]),
        "corner": read_params(params)["corner"],
        "temperatures_c": SWEEP_C,
        "mu": [float(m) for m in mu],
    }
    if not transfer["trim_step_c"] < 0:
        raise ModelError(f"trim step {transfer['trim_step_c']} C is not negative")
    return transfer


def load_transfer(transfer):
    if isinstance(transfer, dict):
        data = transfer
    else:
        path = Path(transfer)
        if not path.is_file():
            raise ModelError(f"no transfer file {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"transfer file {path} is not JSON: {error}") from None
    for key in ("a_c", "b_c", "target_c", "trim_step_c"):
        if not isinstance(data.get(key), (int, float)) or not math.isfinite(data[key]):
            raise ModelError(f"transfer lacks a number for {key}")
    if data["trim_step_c"] == 0:
        raise ModelError("transfer has a zero trim step")
    return data


def one_point_trim(transfer, code):
    """Trim code after conversions at code 32 whose mean code is code."""
    move = round((transfer["target_c"] - reading(transfer, code)) / transfer["trim_step_c"])
    wanted = TRIM_NOMINAL + move
    trimmed = min(max(wanted, 0), 63)
    return trimmed, trimmed != wanted


def grid(start, stop, step):
    """Temperatures from start to stop in steps of step, both ends included."""
    count = int(round((stop - start) / step))
    if count < 1 or abs(start + count * step - stop) > 1e-9:
        raise ModelError(f"{start} C to {stop} C is no whole number of {step} C steps")
    return [round(start + index * step, 6) for index in range(count + 1)]


def trim_codes(params, transfer, folder, seeds, die_error, workers=WORKERS):
    """Trim code of each seed and die-temperature error, from the mean of TRIM_CONVERSIONS.

    The die sits die_error away from 27 C in either direction while the part
    is trimmed as if it were at 27 C.
    """
    chosen = []
    dies = [TRIM_TEMPERATURE_C + die_error, TRIM_TEMPERATURE_C - die_error]
    compile_testbench(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda seed: run_conversions(params, folder, dies, count=TRIM_CONVERSIONS,
                                                          seed=seed), seeds))
    for seed, conversions in zip(seeds, runs):
        for index, die in enumerate(dies):
            codes = [c["code"] for c in conversions[index * TRIM_CONVERSIONS:(index + 1) * TRIM_CONVERSIONS]]
            mean = float(np.mean(codes))
            code, clipped = one_point_trim(transfer, mean)
            chosen.append({"seed": seed, "die_c": die, "mean_code": mean, "trim_code": code,
                           "clipped": clipped, "reading_c": reading(transfer, mean)})
    return chosen


def judge(params, transfer, folder, seeds=TRIM_SEEDS, die_error=DIE_ERROR_C,
          fine_step=FINE_STEP_C, coarse_step=COARSE_STEP_C, workers=WORKERS):
    """Trim as a user does with each seed, then the errors, resolution and coarse cycles."""
    transfer = load_transfer(transfer)
    folder = Path(folder)
    corner = read_params(params)["corner"]
    fine_grid = grid(SWEEP_C[0], SWEEP_C[-1], fine_step)
    coarse_grid = grid(SWEEP_C[0], SWEEP_C[-1], coarse_step)

    # Trim with the mean of four fine conversions, for every seed and die error
    progress(f"trim at 27 C +-{die_error:g} C, seeds {seeds[0]} to {seeds[-1]}, "
             f"{TRIM_CONVERSIONS} conversions each")
    trims = trim_codes(params, transfer, folder, seeds, die_error, workers)
    codes = sorted({t["trim_code"] for t in trims})

    # Sweep fine and coarse at every code that a trim chose, and fine untrimmed
    progress(f"fine and coarse sweeps at codes {', '.join(map(str, codes))}, "
             f"{len(fine_grid)} and {len(coarse_grid)} temperatures, and fine at code {TRIM_NOMINAL}")
    sweeps = [("fine", code) for code in codes] + [("coarse", code) for code in codes] \
        + [("untrimmed", TRIM_NOMINAL)]

    def sweep(item):
        kind, code = item
        temperatures = coarse_grid if kind == "coarse" else fine_grid
        return run_conversions(params, folder, temperatures, trim=code, fine=kind != "coarse")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(sweeps, pool.map(sweep, sweeps)))
    fine = {code: results[("fine", code)] for code in codes}
    coarse = {code: results[("coarse", code)] for code in codes}
    untrimmed = results[("untrimmed", TRIM_NOMINAL)]
    fine_readings = {code: [reading(transfer, c["code"]) for c in fine[code]] for code in codes}
    coarse_readings = {code: [reading(transfer, c["code"]) for c in coarse[code]] for code in codes}
    fine_errors = {code: worst_error(fine_grid, fine_readings[code]) for code in codes}
    coarse_errors = {code: worst_error(coarse_grid, coarse_readings[code]) for code in codes}
    fine_code = max(codes, key=lambda code: fine_errors[code][0])
    coarse_code = max(codes, key=lambda code: coarse_errors[code][0])
    untrimmed_readings = [reading(transfer, c["code"]) for c in untrimmed]
    untrimmed_error, untrimmed_at = worst_error(fine_grid, untrimmed_readings)

    # Measure the resolution with 30 seeds at 27 C, at the code chosen most
    common = max(codes, key=lambda code: (sum(t["trim_code"] == code for t in trims), -abs(code - 32)))
    progress(f"resolution at 27 C, code {common}, seeds {RESOLUTION_SEEDS[0]} to {RESOLUTION_SEEDS[-1]}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        conversions = list(pool.map(lambda seed: run_conversions(
            params, folder, [TRIM_TEMPERATURE_C], trim=common, seed=seed)[0], RESOLUTION_SEEDS))
    corrected = [transfer["a_c"] * c["corrected"] / FULL_SCALE + transfer["b_c"] for c in conversions]
    sigma = float(np.std(corrected, ddof=1))
    quantization = abs(transfer["a_c"]) / FULL_SCALE / math.sqrt(12)

    # Write the tables for the datasheet plots, at the worst codes
    table = folder / "judge_table.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temperature_c", "fine_code", "fine_reading_c", "fine_error_c",
                         "untrimmed_code", "untrimmed_reading_c", "untrimmed_error_c"])
        for index, temperature in enumerate(fine_grid):
            writer.writerow([
                f"{temperature:g}",
                fine[fine_code][index]["code"], f"{fine_readings[fine_code][index]:.4f}",
                f"{fine_readings[fine_code][index] - temperature:.4f}",
                untrimmed[index]["code"], f"{untrimmed_readings[index]:.4f}",
                f"{untrimmed_readings[index] - temperature:.4f}",
            ])
    coarse_table = folder / "judge_coarse.csv"
    with coarse_table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temperature_c", "coarse_code", "coarse_reading_c", "coarse_error_c"])
        for index, temperature in enumerate(coarse_grid):
            writer.writerow([f"{temperature:g}", coarse[coarse_code][index]["code"],
                             f"{coarse_readings[coarse_code][index]:.4f}",
                             f"{coarse_readings[coarse_code][index] - temperature:.4f}"])

    counts = {code: sum(t["trim_code"] == code for t in trims) for code in codes}
    return {
        "corner": corner,
        "fine_error_c": fine_errors[fine_code][0],
        "fine_error_at_c": fine_errors[fine_code][1],
        "fine_error_code": fine_code,
        "coarse_error_c": coarse_errors[coarse_code][0],
        "coarse_error_at_c": coarse_errors[coarse_code][1],
        "fine_error_untrimmed_c": untrimmed_error,
        "fine_error_untrimmed_at_c": untrimmed_at,
        "resolution_c": math.sqrt(quantization ** 2 + sigma ** 2),
        "quantization_c": quantization,
        "noise_sigma_c": sigma,
        "coarse_cycles": max(c["cycles"] for code in codes for c in coarse[code]),
        "fine_cycles": max(c["cycles"] for code in codes for c in fine[code]),
        "trim_code": common,
        "trim_code_low": codes[0],
        "trim_code_high": codes[-1],
        "trim_codes": " ".join(f"{code}x{counts[code]}" for code in codes),
        "trim_clipped": int(any(t["clipped"] for t in trims)),
        "trim_reading_low_c": min(t["reading_c"] for t in trims),
        "trim_reading_high_c": max(t["reading_c"] for t in trims),
        "die_error_c": die_error,
        "target_c": transfer["target_c"],
        "trim_step_c": transfer["trim_step_c"],
        "table": str(table),
        "coarse_table": str(coarse_table),
    }


def format_value(value):
    if isinstance(value, float):
        return f"{value:.4f}"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Evaluate the hatsense model in Icarus.")
    commands = parser.add_subparsers(dest="command", required=True)
    transfer_command = commands.add_parser("transfer", help="fit A and B on a typical parameter file")
    transfer_command.add_argument("params")
    transfer_command.add_argument("--dir", default=str(ROOT / "build" / "model_transfer"))
    transfer_command.add_argument("--out", default=str(ROOT / "model" / "transfer.json"))
    judge_command = commands.add_parser("judge", help="trim and judge one parameter file")
    judge_command.add_argument("params")
    judge_command.add_argument("transfer")
    judge_command.add_argument("--dir", required=True)
    judge_command.add_argument("--seeds", type=int, default=len(TRIM_SEEDS), help="noise seeds of the trim")
    judge_command.add_argument("--fine-step", type=float, default=FINE_STEP_C)
    judge_command.add_argument("--coarse-step", type=float, default=COARSE_STEP_C)
    record_command = commands.add_parser("record", help="200-cycle record of the model")
    record_command.add_argument("params")
    record_command.add_argument("--temperature", type=float, default=TRIM_TEMPERATURE_C)
    record_command.add_argument("--dir", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "transfer":
            transfer = fit_transfer(arguments.params, arguments.dir)
            transfer["generator"] = f"model/evaluate.py transfer {arguments.params}"
            transfer["note"] = "Generated from the real-number model in Icarus, not edited by hand"
            Path(arguments.out).write_text(json.dumps(transfer, indent=2) + "\n")
            for name in ("a_c", "b_c", "residual_27_c", "max_fit_residual_c", "target_c", "trim_step_c"):
                print(f"{name} = {format_value(transfer[name])}")
            print(f"written = {arguments.out}")
        elif arguments.command == "judge":
            for name, value in judge(arguments.params, arguments.transfer, arguments.dir,
                                     seeds=range(1, arguments.seeds + 1), fine_step=arguments.fine_step,
                                     coarse_step=arguments.coarse_step).items():
                print(f"{name} = {format_value(value)}")
        else:
            result = record(arguments.params, arguments.temperature, arguments.dir)
            for name in ("temperature", "count", "corrected", "v", "residue_step", "bits"):
                value = result[name]
                print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    except ModelError as error:
        print(f"evaluate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
