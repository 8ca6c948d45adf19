#!/usr/bin/env python3
# hatsense model bench, block fits and a transistor record against the model

import os
import sys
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


def transistor_record(folder):
    """Count, VBE_A at one and p units, and end residue of the macro's own 200-cycle record."""
    record = macro.run(folder, "model_record", {"cycles": CYCLES, "settle": SETTLE, "flip": FLIP})
    count, vbe_one, vbe_high = bitstream.measure(record, CYCLES, SETTLE)
    return count, vbe_one, vbe_high, end_residue(record)


def residue_corrected(count, residue, vbe_one, vbe_high, parameters):
    """count - (vint - vg)/(a + V), with chop high at the end of the record."""
    step = (parameters["c_ptat"] * (vbe_high - vbe_one) + parameters["c_vbe"] * vbe_one) \
        / parameters["c_int"]
    return count - residue / step


def main():
    folder = os.environ["SIGNOFF_DIR"]
    celsius = float(os.environ["SIGNOFF_TEMP"])
    transfer = evaluate.load_transfer(TRANSFER)

    # Start the transistor record, fit the blocks beside it
    with ThreadPoolExecutor(max_workers=1) as pool:
        record_job = pool.submit(transistor_record, folder)
        try:
            # The schematic runs npn13G2 with selft=0, because self-heating stalls
            # the transient at zero current, so the model adds the card's own rth
            parameters_path = fit.parameters(os.environ, os.path.join(folder, "fit"),
                                             self_heating=True)
            parameters = evaluate.read_params(parameters_path)
            model = evaluate.record(parameters_path, celsius, os.path.join(folder, "record"))
            figures = evaluate.judge(parameters_path, transfer, os.path.join(folder, "judge"))
        except Exception:
            record_job.cancel()
            raise
        count, vbe_one, vbe_high, residue = record_job.result()

    # Compare the counts, then the residue-corrected counts
    corrected = residue_corrected(count, residue, vbe_one, vbe_high, parameters)
    print(f"transistor_count = {count}")
    print(f"model_count = {model['count']}")
    print(f"agreement_counts = {abs(model['count'] - count)}")
    print(f"transistor_corrected_count = {corrected:.3f}")
    print(f"model_corrected_count = {model['corrected']:.3f}")
    print(f"agreement_corrected_counts = {abs(model['corrected'] - corrected):.3f}")
    print(f"model: per-temperature readings in {figures.pop('table')}", file=sys.stderr)
    figures.pop("corner")
    for name, value in figures.items():
        print(f"{name} = {evaluate.format_value(value)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (macro.RunError, bitstream.WaveformError, evaluate.ModelError, fit.FitError,
            OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
