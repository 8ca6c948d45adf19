#!/usr/bin/env python3
# hatsense model runs outside CI: transfer constants, offsets, mismatch and crossed trims

import argparse
import json
import math
import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import evaluate  # noqa: E402
import fit  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
REFERENCE_K = 300.15

# 3 sigma of the current_ratio_error row (0.370 % sigma, 30 samples at tt, transistors)
RATIO_3SIGMA = 3 * 0.00370
# 3 sigma of alpha, from the budget of the architecture's Matching table (cap_cmim units)
ALPHA_3SIGMA = 3 * 0.0013
# 3 sigma of the unit current, 9.33 % sigma of unit_ua in 30 fixed-seed samples of
# frontend_ratio at tt, 1.08 V, -40 C (signoff sim, run build/fr_mc, schematic)
BIAS_3SIGMA = 3 * 0.0933
OTA_OFFSET_V = 3e-3


def ptat_shift(values, keys, fraction):
    """Move the VBE curves named by keys by n*kT/q*ln(1 + fraction)."""
    moved = dict(values)
    volts_per_kelvin = values["ideality"] * BOLTZMANN_OVER_Q * math.log1p(fraction)
    for key in keys:
        moved[f"{key}_c0"] += volts_per_kelvin * REFERENCE_K
        moved[f"{key}_c1"] += volts_per_kelvin * 100.0
    return moved


def variant(values, ota_offset=0.0, ratio=0.0, alpha=0.0, bias=0.0):
    """Parameters with an OTA offset, a 1:p ratio error, an alpha error and a bias error."""
    moved = dict(values)
    moved["ota_offset"] = values["ota_offset"] + ota_offset
    # A larger p*I raises VBE_A at p units, a larger unit current raises both
    moved = ptat_shift(moved, ["vbep"], ratio)
    moved = ptat_shift(moved, ["vbe1", "vbep"], bias)
    moved["c_ptat"] = values["c_ptat"] * (1.0 + alpha)
    return moved


VARIANTS = {
    "nominal": {},
    "ota_offset_plus": {"ota_offset": OTA_OFFSET_V},
    "ota_offset_minus": {"ota_offset": -OTA_OFFSET_V},
    "ratio_plus": {"ratio": RATIO_3SIGMA},
    "ratio_minus": {"ratio": -RATIO_3SIGMA},
    "alpha_plus": {"alpha": ALPHA_3SIGMA},
    "alpha_minus": {"alpha": -ALPHA_3SIGMA},
}

TRIM_VARIANTS = {
    "nominal": {},
    "ratio_plus_bias_plus": {"ratio": RATIO_3SIGMA, "bias": BIAS_3SIGMA},
    "ratio_plus_bias_minus": {"ratio": RATIO_3SIGMA, "bias": -BIAS_3SIGMA},
    "ratio_minus_bias_plus": {"ratio": -RATIO_3SIGMA, "bias": BIAS_3SIGMA},
    "ratio_minus_bias_minus": {"ratio": -RATIO_3SIGMA, "bias": -BIAS_3SIGMA},
}


def judge_variants(params, transfer, folder, variants):
    values = evaluate.read_params(params)
    for name, settings in variants.items():
        print(f"checks: {name}", file=sys.stderr, flush=True)
        path = folder / f"params_{name}.txt"
        evaluate.write_params(variant(values, **settings), path,
                              note=f"Variant {name} of {params}, written by model/checks.py")
        figures = evaluate.judge(path, transfer, folder / name)
        for key in ("fine_error_c", "coarse_error_c", "fine_error_untrimmed_c", "trim_code",
                    "trim_clipped"):
            print(f"{name}_{key} = {evaluate.format_value(figures[key])}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model runs of hatsense outside CI.")
    parser.add_argument("mode", choices=["transfer", "variants", "trim"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--transfer", default=str(HERE / "transfer.json"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("--dir or SIGNOFF_DIR is needed")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        params = fit.parameters(os.environ, str(folder / "fit"))
        if args.mode == "transfer":
            transfer = evaluate.fit_transfer(params, folder / "transfer")
            shutil.copy(params, folder / "typical_params.txt")
            transfer["generator"] = "make transfer (model/checks.py transfer at the tt corner)"
            transfer["note"] = ("Generated from the real-number model in Icarus with the typical "
                                "corner's fitted parameters, not edited by hand")
            (folder / "transfer.json").write_text(json.dumps(transfer, indent=2) + "\n")
            for key in ("a_c", "b_c", "residual_27_c", "max_fit_residual_c", "target_c",
                        "trim_step_c"):
                print(f"{key} = {transfer[key]:.5f}")
        elif args.mode == "variants":
            judge_variants(params, args.transfer, folder, VARIANTS)
        else:
            judge_variants(params, args.transfer, folder, TRIM_VARIANTS)
    except (evaluate.ModelError, fit.FitError, OSError, KeyError, ValueError) as error:
        print(f"checks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
