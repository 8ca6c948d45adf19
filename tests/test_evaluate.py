# Tests of the model evaluation: transfer fit, one-point trim and judge

import csv
import json
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

import evaluate  # noqa: E402

EXAMPLE = os.path.join(HERE, "cases", "model_params_example.txt")
SCRIPT = os.path.join(ROOT, "model", "evaluate.py")


@pytest.fixture(scope="module")
def transfer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transfer")
    out = folder / "transfer.json"
    print("fitting the transfer on the example parameter file")
    result = subprocess.run([sys.executable, SCRIPT, "transfer", EXAMPLE, "--dir", str(folder),
                             "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


def cli_judge(params, transfer, folder, quick=True):
    options = ["--seeds", "4", "--fine-step", "5", "--coarse-step", "1"] if quick else []
    result = subprocess.run([sys.executable, SCRIPT, "judge", str(params), str(transfer),
                             "--dir", str(folder)] + options, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed judge line {line!r}"
        values[name] = value
    return values


def shifted_params(folder, name, shift):
    """Example part whose VBE sits higher by a PTAT amount, shift volts at 27 C."""
    values = evaluate.read_params(EXAMPLE)
    for prefix in ("vbe1", "vbep"):
        values[f"{prefix}_c0"] += shift
        values[f"{prefix}_c1"] += shift * 100 / 300.15
    path = folder / name
    evaluate.write_params(values, path, note="Example part with VBE moved, for a test")
    return path


def test_worst_error_in_both_orders():
    assert evaluate.worst_error([0.0, 10.0], [1.0, 7.0]) == (3.0, 10.0)
    assert evaluate.worst_error([10.0, 0.0], [7.0, 1.0]) == (3.0, 10.0)
    assert evaluate.worst_error([0.0, 10.0], [-2.5, 11.0]) == (2.5, 0.0)
    assert evaluate.worst_error([10.0, 0.0], [11.0, -2.5]) == (2.5, 0.0)
    with pytest.raises(evaluate.ModelError):
        evaluate.worst_error([], [])


def test_one_point_trim_direction_and_clipping():
    line = {"a_c": 780.0, "b_c": -273.0, "target_c": 27.0, "trim_step_c": -0.18}
    code_at = lambda temperature: (temperature - line["b_c"]) / line["a_c"] * 4096  # noqa: E731
    # A part reading 0.9 C low needs a lower VBE, so a lower code
    code, clipped = evaluate.one_point_trim(line, code_at(26.1))
    assert (code, clipped) == (27, False)
    code, clipped = evaluate.one_point_trim(line, code_at(27.9))
    assert (code, clipped) == (37, False)
    assert evaluate.one_point_trim(line, code_at(10.0)) == (0, True)
    assert evaluate.one_point_trim(line, code_at(40.0)) == (63, True)


def test_transfer_fit(transfer):
    data = json.loads(transfer.read_text())
    print(", ".join(f"{k} {data[k]:.4f}" for k in ("a_c", "b_c", "residual_27_c", "target_c", "trim_step_c")))
    assert 700 < data["a_c"] < 850
    assert -300 < data["b_c"] < -240
    assert -0.21 < data["trim_step_c"] < -0.15
    assert abs(data["residual_27_c"]) < 1.0
    assert abs(data["target_c"] - 27.0 - data["residual_27_c"]) < data["a_c"] / 4096
    assert data["generator"].startswith("model/evaluate.py transfer")
    assert data["mu"] == sorted(data["mu"])
    assert len(data["mu"]) == len(data["temperatures_c"]) == 34


def test_transfer_matches_ideal_slope(transfer):
    # At 27 C the reading moves by a*mu*(1 - mu)*delta/(VBE + alpha*delta) per volt of VBE
    data = json.loads(transfer.read_text())
    p = evaluate.read_params(EXAMPLE)
    alpha = p["c_ptat"] / p["c_vbe"]
    vbe = p["vbe1_c0"]
    delta = p["vbep_c0"] - p["vbe1_c0"]
    mu = alpha * delta / (vbe + alpha * delta)
    volts_per_code = 1.380649e-23 / 1.602176634e-19 * 300.15 * math.log(1.025)
    step = -data["a_c"] * mu / (vbe + alpha * delta) * volts_per_code
    print(f"trim step {data['trim_step_c']:.4f} C, estimate {step:.4f} C")
    assert data["trim_step_c"] == pytest.approx(step, rel=0.05)


def test_judge_typical(transfer, tmp_path):
    print("the whole procedure with 30 seeds, a 1 C fine and a 0.25 C coarse grid")
    values = cli_judge(EXAMPLE, transfer, tmp_path, quick=False)
    print(values)
    data = json.loads(transfer.read_text())
    for name in ("fine_error_c", "coarse_error_c", "fine_error_untrimmed_c", "resolution_c",
                 "quantization_c", "noise_sigma_c", "coarse_cycles", "trim_code", "trim_clipped",
                 "trim_codes", "trim_code_low", "trim_code_high", "die_error_c"):
        assert name in values
    assert int(values["coarse_cycles"]) == 512
    assert int(values["trim_clipped"]) == 0
    assert abs(int(values["trim_code"]) - 32) <= 1
    assert float(values["die_error_c"]) == pytest.approx(0.1)
    chosen = {int(code): int(times) for code, times in
              (item.split("x") for item in values["trim_codes"].split())}
    assert sum(chosen.values()) == 60
    assert min(chosen) == int(values["trim_code_low"]) and max(chosen) == int(values["trim_code_high"])
    assert float(values["fine_error_c"]) < 2.5
    assert float(values["coarse_error_c"]) < 5.0
    quantization = data["a_c"] / 4096 / math.sqrt(12)
    assert float(values["quantization_c"]) == pytest.approx(quantization, abs=1e-4)
    sigma = float(values["noise_sigma_c"])
    assert 0.005 < sigma < 0.03
    assert float(values["resolution_c"]) == pytest.approx(math.hypot(quantization, sigma), abs=2e-4)

    # Check the table for the plots
    with open(tmp_path / "judge_table.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(r["temperature_c"]) for r in rows] == [float(t) for t in range(-40, 126)]
    worst = max(abs(float(r["fine_error_c"])) for r in rows)
    assert worst == pytest.approx(float(values["fine_error_c"]), abs=1e-3)
    with open(tmp_path / "judge_coarse.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 661 and float(rows[1]["temperature_c"]) == -39.75
    worst = max(abs(float(r["coarse_error_c"])) for r in rows)
    assert worst == pytest.approx(float(values["coarse_error_c"]), abs=1e-3)


def test_trim_at_the_exact_die_temperature_keeps_the_fit(transfer, tmp_path):
    print("with the die exactly at 27 C the trim adds at most 0.2 C to the untrimmed error")
    result = evaluate.judge(EXAMPLE, str(transfer), tmp_path, seeds=range(1, 5), die_error=0.0,
                            fine_step=5.0, coarse_step=5.0)
    print(f"trim codes {result['trim_codes']}, fine error {result['fine_error_c']:.3f} C, "
          f"untrimmed {result['fine_error_untrimmed_c']:.3f} C")
    assert result["fine_error_c"] <= result["fine_error_untrimmed_c"] + 0.2


def test_grid_ends_and_bad_step():
    assert evaluate.grid(-40.0, 125.0, 0.25)[:3] == [-40.0, -39.75, -39.5]
    assert evaluate.grid(-40.0, 125.0, 0.25)[-1] == 125.0
    assert len(evaluate.grid(-40.0, 125.0, 1.0)) == 166
    with pytest.raises(evaluate.ModelError):
        evaluate.grid(-40.0, 125.0, 0.7)


def test_trim_reads_the_die_error_in_both_directions(transfer, tmp_path):
    print("a die 1 C off 27 C moves the trim code by about 1/0.187 codes each way")
    trims = evaluate.trim_codes(EXAMPLE, evaluate.load_transfer(str(transfer)), tmp_path, [1], 1.0)
    assert [t["die_c"] for t in trims] == [28.0, 26.0]
    hot, cold = trims
    assert hot["reading_c"] - cold["reading_c"] == pytest.approx(2.0, abs=0.3)
    assert cold["trim_code"] - hot["trim_code"] in range(-12, -8)


def test_judge_trims_a_part_three_degrees_low(transfer, tmp_path):
    # 11 mV more VBE, as from a lower IS, reads about 3 C low at 27 C
    params = shifted_params(tmp_path, "slow_part.txt", 11e-3)
    values = cli_judge(params, transfer, tmp_path)
    print(values)
    assert 13 <= int(values["trim_code"]) <= 18
    assert int(values["trim_clipped"]) == 0
    assert float(values["fine_error_untrimmed_c"]) > 2.5
    assert float(values["fine_error_c"]) < 1.5


def test_judge_clips_a_part_far_off(transfer, tmp_path):
    params = shifted_params(tmp_path, "far_part.txt", -40e-3)
    result = evaluate.judge(params, str(transfer), tmp_path, seeds=range(1, 3), fine_step=5.0,
                            coarse_step=5.0)
    print(f"trim code {result['trim_code']}, clipped {result['trim_clipped']}")
    assert result["trim_code"] == 63 and result["trim_clipped"] == 1


def test_judge_noise_doubled(transfer, tmp_path):
    values = evaluate.read_params(EXAMPLE)
    values["noise_sigma"] *= 2
    noisy = tmp_path / "noisy.txt"
    evaluate.write_params(values, noisy, note="Example with twice the noise, for a test")
    quick = {"seeds": range(1, 3), "fine_step": 5.0, "coarse_step": 5.0}
    nominal = evaluate.judge(EXAMPLE, str(transfer), tmp_path / "nominal", **quick)
    doubled = evaluate.judge(noisy, str(transfer), tmp_path / "doubled", **quick)
    ratio = doubled["noise_sigma_c"] / nominal["noise_sigma_c"]
    print(f"noise sigma {nominal['noise_sigma_c']:.4f} C, doubled {doubled['noise_sigma_c']:.4f} C")
    assert ratio == pytest.approx(2.0, rel=0.1)


def test_broken_transfer_fails(tmp_path):
    with pytest.raises(evaluate.ModelError):
        evaluate.judge(EXAMPLE, str(tmp_path / "absent.json"), tmp_path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(evaluate.ModelError):
        evaluate.judge(EXAMPLE, str(garbled), tmp_path)
    lacking = tmp_path / "lacking.json"
    lacking.write_text(json.dumps({"a_c": 780.0, "b_c": -273.0, "target_c": 27.0}))
    with pytest.raises(evaluate.ModelError):
        evaluate.judge(EXAMPLE, str(lacking), tmp_path)


def test_cli_fails_on_missing_params(transfer, tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "judge", str(tmp_path / "absent.txt"), str(transfer),
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert result.stdout == ""


class FakeRun:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode

    def __call__(self, *args, **kwargs):
        return self


GOOD = ("model corner=example seed=1 noise_scale=0\n"
        "conv index=0 temperature=27.000000 trim=32 range=1 code=1572 ones=1572 chop=1 "
        "v=8.1e-02 residue_step=1.79e-01 corrected=1571.548 cycles=4096\n"
        "end conversions=1\n")


@pytest.mark.parametrize("label, stdout, returncode", [
    ("good", GOOD, 0),
    ("failed run", GOOD, 1),
    ("missing conversion", GOOD.replace(GOOD.splitlines()[1] + "\n", ""), 0),
    ("missing end", GOOD.replace("end conversions=1\n", ""), 0),
    ("garbled value", GOOD.replace("code=1572", "code=15x2"), 0),
    ("unknown field", GOOD.replace("cycles=4096", "cycles=4096 extra=1"), 0),
    ("fatal", GOOD + "FATAL: model_tb.sv:1: stop\n", 0),
    ("wrong temperature", GOOD.replace("temperature=27.000000", "temperature=30.000000"), 0),
])
def test_testbench_output_checks(monkeypatch, tmp_path, label, stdout, returncode):
    evaluate._compiled[tmp_path.resolve()] = tmp_path / "model_tb.vvp"
    monkeypatch.setattr(evaluate.subprocess, "run", FakeRun(stdout, returncode))
    print(f"testbench output: {label}")
    if label == "good":
        result = evaluate.run_conversions(EXAMPLE, tmp_path, [27.0])
        assert result[0]["code"] == 1572
    else:
        with pytest.raises(evaluate.ModelError):
            evaluate.run_conversions(EXAMPLE, tmp_path, [27.0])
