#!/usr/bin/env python3
# hatsense model bench, block fits, trim and sweeps of the model

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import evaluate  # noqa: E402
import fit  # noqa: E402

TRANSFER = os.path.join(ROOT, "model", "transfer.json")

# Figures that are no numbers go to the log alone
TEXT_FIGURES = ("corner", "trim_codes", "table", "coarse_table")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    transfer = evaluate.load_transfer(TRANSFER)

    # The schematic runs npn13G2 with selft=0, because self-heating stalls
    # the transient at zero current, so the model adds the card's own rth
    parameters_path = fit.parameters(os.environ, os.path.join(folder, "fit"), self_heating=True)
    figures = evaluate.judge(parameters_path, transfer, os.path.join(folder, "judge"))

    for name in TEXT_FIGURES:
        print(f"model: {name} {figures.pop(name)}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {evaluate.format_value(value)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (evaluate.ModelError, fit.FitError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
