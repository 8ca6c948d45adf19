#!/usr/bin/env python3
# hatsense mod_run, 200 cycles from integrator reset against the model

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import bitstream  # noqa: E402
import drive  # noqa: E402
import evaluate  # noqa: E402
import fit  # noqa: E402
import macro  # noqa: E402

CYCLES = 200
SETTLE = 4
FLIP = 100
TRANSFER = os.path.join(ROOT, "model", "transfer.json")

# Read the residue in ph1 after the last counted transfer, while vint holds
RESIDUE_PHASE = 0.45


def end_residue(path):
    """vint - vg after the record's last counted transfer, in V."""
    wave = bitstream.load(path, ["v(xdut.vint)", "v(xdut.vg)"])
    moment = drive.FIRST_EDGE + (SETTLE + CYCLES + RESIDUE_PHASE) * drive.PERIOD
    if not wave["time"][0] < moment < wave["time"][-1]:
        raise bitstream.WaveformError(f"{path}: record ends before {moment * 1e6:.2f} us")
    return float(np.interp(moment, wave["time"], wave["v(xdut.vint)"] - wave["v(xdut.vg)"]))


def residue_corrected(count, residue, vbe_one, vbe_high, parameters):
    """count - (vint - vg)/(a + V), with chop high at the end of the record."""
    step = (parameters["c_ptat"] * (vbe_high - vbe_one) + parameters["c_vbe"] * vbe_one) \
        / parameters["c_int"]
    return count - residue / step


def fit_model(folder, celsius):
    """Fit the model at the corner and run it over the record's cycles."""
    # The model runs with the schematic's own self-heating setting of QA, so
    # both records see the same junction temperature
    path = fit.parameters(os.environ, os.path.join(folder, "fit"), workers=2,
                          self_heating=False)
    return evaluate.read_params(path), evaluate.record(path, celsius, os.path.join(folder, "record"))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    celsius = float(os.environ["SIGNOFF_TEMP"])
    transfer = evaluate.load_transfer(TRANSFER)
    started = time.monotonic()

    # Fit the model beside the transistor record
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_job = pool.submit(fit_model, folder, celsius)
        record = macro.run(folder, "mod_run", {"cycles": CYCLES, "settle": SETTLE, "flip": FLIP})
        count, vbe_one, vbe_high = bitstream.measure(record, CYCLES, SETTLE)
        residue = end_residue(record)
        parameters, model = model_job.result()

    # Compare the count with mu, then with the model
    mu = bitstream.density(vbe_one, vbe_high)
    corrected = residue_corrected(count, residue, vbe_one, vbe_high, parameters)
    print(f"count = {count}")
    print(f"mu = {mu:.5f}")
    print(f"vbe_mv = {1e3 * vbe_one:.3f}")
    print(f"dvbe_mv = {1e3 * (vbe_high - vbe_one):.4f}")
    print(f"count_error = {abs(count - CYCLES * mu):.3f}")
    print(f"model_count = {model['count']}")
    print(f"agreement_counts = {abs(model['count'] - count)}")
    print(f"transistor_corrected_count = {corrected:.3f}")
    print(f"model_corrected_count = {model['corrected']:.3f}")
    print(f"agreement_corrected_counts = {abs(model['corrected'] - corrected):.3f}")

    # Read the temperature through the datasheet's A and B
    print(f"reading_c = {transfer['a_c'] * corrected / CYCLES + transfer['b_c']:.2f}")
    print(f"count_reading_c = {transfer['a_c'] * count / CYCLES + transfer['b_c']:.2f}")
    print(f"mod_run: took {(time.monotonic() - started) / 60:.1f} min", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (macro.RunError, bitstream.WaveformError, evaluate.ModelError, fit.FitError,
            OSError, KeyError, ValueError) as error:
        print(f"mod_run: {error}", file=sys.stderr)
        sys.exit(1)
