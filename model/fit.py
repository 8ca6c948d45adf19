#!/usr/bin/env python3
# hatsense model parameters from block simulations

import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import blocks  # noqa: E402
import steps  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REFERENCE = 300.15

TEMPERATURES = tuple(round(value, 2) for value in np.linspace(-40.0, 125.0, 10))
TRIM_CELSIUS = 27.0
# Eight sweeps of eight adjacent codes, so no sweep steps four bits at once
TRIM_GROUPS = 8
WORKERS = 4

# Noise spectra from 1 kHz, about the rate of a coarse conversion. Slower
# drift is removed by the reset of each conversion and the chop at its middle.
NOISE_LOW = 1e3
NOISE_HIGH = 1e10
NOISE_POINTS = 20
PARASITIC_FREQUENCY = 1e4

# Sanity ranges of the operating points, outside which a run is taken as failed
UNIT_CURRENT_RANGE = (0.05e-6, 50e-6)
RATIO_RANGE = (6.0, 10.0)
SETTLED_VOLTS = 20e-6
DC_OFFSET_LIMIT = 20e-3

# End of ph1 to end of ph2 at the macro's 1 MHz clock
HALF_PERIOD = 0.5e-6

KEYS = ([f"vbe1_c{index}" for index in range(4)] + [f"vbep_c{index}" for index in range(4)]
        + ["power1_c0", "power1_c1", "powerp_c0", "powerp_c1", "rth", "ideality"]
        + [f"trim_scale_{code:02d}" for code in range(64)]
        + ["c_vbe", "c_ptat", "c_int", "c_par", "ota_gain", "ota_offset", "quant_offset",
           "noise_sigma"] + list(steps.KEYS))


class FitError(Exception):
    pass


def progress(text):
    print(f"fit: {text}", file=sys.stderr, flush=True)


# Fits

def junction_t(celsius, power, rth):
    """Normalized junction temperature t = (Tj - 300.15 K)/100 K."""
    return (np.asarray(celsius) + KELVIN + rth * np.asarray(power) - T_REFERENCE) / 100.0


def polynomial(t, values, degree):
    """Coefficients c0.. of a least-squares polynomial in t, and the largest residual."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size <= degree or not np.all(np.isfinite(values)):
        raise FitError(f"{t.size} points for a fit of degree {degree}")
    coefficients = np.polynomial.polynomial.polyfit(t, values, degree)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(t, coefficients) - values))
    return coefficients, residual


def ideality(vbe, current, celsius=TRIM_CELSIUS):
    """n from the slope of VBE against ln I, n = slope/(k T/q)."""
    slope = np.polyfit(np.log(np.asarray(current)), np.asarray(vbe), 1)[0]
    return slope / (BOLTZMANN * (celsius + KELVIN) / CHARGE)


def band_power(frequency, density, start, stop):
    """Integral of a noise density (V/sqrt(Hz)) squared from start to stop, in V^2."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if start < frequency[0] or stop > frequency[-1] or stop <= start:
        raise FitError(f"band {start:.3g} Hz to {stop:.3g} Hz is outside the spectrum "
                       f"{frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz")
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate([[start], frequency[inside], [stop]])
    values = np.interp(grid, frequency, power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def difference_power(frequency, density, delay, start, stop):
    """Noise power of the difference of two samples of a node taken delay apart, V^2.

    The weight 2(1 - cos(2 pi f delay)) swings faster than a log grid can
    follow, so it is applied on a fine linear grid up to 100/delay and taken
    as its mean of 2 above.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    band_power(frequency, density, start, stop)
    edge = min(stop, 100.0 / delay)
    fine = np.append(np.arange(start, edge, 1.0 / (40.0 * delay)), edge)
    weighted = np.interp(fine, frequency, power) * 2 * (1 - np.cos(2 * math.pi * fine * delay))
    total = float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(fine)))
    if stop > edge:
        total += 2 * band_power(frequency, density, edge, stop)
    return total


def sampled_noise(frequency, density, tau, start=NOISE_LOW):
    """Noise power of a node sampled with time constant tau: its band up to 1/(4 tau)."""
    return band_power(frequency, density, start, 1.0 / (4.0 * tau))


def output_noise(capacitors, frontend, ota, reference, celsius):
    """Noise power at the integrator output in a cycle of each bit, V^2, by source.

    frontend holds the sampled noise power of vbe at one and at p units, ota the
    OTA's own input-referred sampled noise power and reference that of the
    change of vg from the end of ph1 to the end of ph2.
    """
    kt = BOLTZMANN * (celsius + KELVIN)
    c_int = capacitors["c_int"]
    par = capacitors["c_par"]
    cycles = {}
    for bit, c_s, vbe_power in ((0, capacitors["c_ptat"], frontend[1] + frontend["p"]),
                                (1, capacitors["c_vbe"], frontend[1])):
        gain = c_s / c_int
        # C_s is sampled twice a cycle, at the end of ph1 and of ph2, and the
        # change of vg between the two lands on C_int through C_s. vinv follows
        # vg in both phases, so the charge of c_par sums to its end value over a
        # conversion and adds nothing a cycle.
        cycles[bit] = {"frontend": gain ** 2 * vbe_power,
                       "switches": 2 * kt / c_s * gain ** 2,
                       "ota": ota * ((c_int + c_s + par) / c_int) ** 2,
                       "reference": reference * gain ** 2}
    return cycles


# Block runs

def run_jobs(jobs, workers):
    """Run (name, function) pairs side by side. Returns the results by name, raises the first error."""
    def one(job):
        name, function = job
        start = time.monotonic()
        try:
            result = function()
        except Exception as error:  # noqa: BLE001, reported with its run below
            progress(f"{name} failed: {error}")
            return name, error
        progress(f"{name} done in {time.monotonic() - start:.1f} s")
        return name, result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(one, jobs))
    errors = [(name, result) for name, result in results.items() if isinstance(result, Exception)]
    if errors:
        name, error = errors[0]
        raise FitError(f"{len(errors)} of {len(jobs)} runs failed, first {name}: {error}")
    return results


def frontend_name(celsius):
    """Run name of one temperature, frontend_m40_00C for -40 C."""
    return f"frontend_{celsius:+.2f}C".replace("+", "p").replace("-", "m").replace(".", "_")


def check_current(name, current):
    if not UNIT_CURRENT_RANGE[0] < current < UNIT_CURRENT_RANGE[1]:
        raise FitError(f"{name}: unit current {current:.4g} A is outside the running range")


def check_settled(name, final, early):
    if abs(final - early) > SETTLED_VOLTS:
        raise FitError(f"{name}: vbe moved {1e6 * abs(final - early):.1f} uV in the last us")


def parameters(environ, folder, workers=WORKERS, self_heating=False, measured=True):
    """Fit the model at the corner of environ's header. Returns the path of the parameter file.

    VBE is always fit against the junction temperature of the simulation,
    with QA's own rth. QA has selft=0 in the schematic, so that rth is 0. With
    self_heating the file gets the card's rth at selft=1 instead, and the
    model adds the self-heating that the simulation left out. With measured,
    the integrator's steps beyond the cycle equation come from a run of the
    macro with given decisions; without it they are zero.
    """
    started = time.monotonic()
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "SPICE_USERINIT_DIR")
               if not environ.get(key)]
    if missing:
        raise FitError(f"the environment sets no {', '.join(missing)}")
    os.makedirs(folder, exist_ok=True)
    with open(environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(os.path.join(ROOT, "spice", "hatsense.spice")) as handle:
        macro = handle.read()
    with open(os.path.join(environ["PDK_ROOT"], blocks.HBT_MODELS), encoding="latin-1") as handle:
        hbt_models = handle.read()
    vdd = blocks.header_value(header, "vdd")
    corner_celsius = blocks.header_value(header, "temp")
    corner = environ.get("SIGNOFF_CORNER", "unnamed")
    progress(f"corner {corner}, {vdd} V, {corner_celsius} C")

    # Read the capacitors and the thermal resistance
    coefficients = blocks.cmim_coefficients(header)
    capacitors = blocks.scnet_capacitors(netlist, coefficients)
    at_corner = blocks.scnet_capacitors(netlist, coefficients, corner_celsius)
    qa = blocks.instance(blocks.subcircuit(netlist, "hs_frontend"), "XQA")
    rth = blocks.rth_npn13g2(hbt_models, {key: qa[key] for key in ("nx", "selft") if key in qa})
    rth_selfheating = blocks.rth_npn13g2(hbt_models, {"nx": qa.get("nx", "1"), "selft": "1"})
    vbe_load = at_corner["c_ptat"] + at_corner["c_vbe"] + blocks.wire_load(macro, "vbe")
    vinv_wire = blocks.wire_load(macro, "vinv")
    progress(f"C_vbe {capacitors['c_vbe'] * 1e15:.2f} fF, C_ptat {capacitors['c_ptat'] * 1e15:.2f} fF, "
             f"C_int {capacitors['c_int'] * 1e15:.2f} fF, rth {rth:.4g} K/W")

    # Define the runs
    jobs = []
    for celsius in TEMPERATURES:
        name = frontend_name(celsius)
        jobs.append((name, lambda name=name, celsius=celsius: blocks.run(
            folder, name, blocks.temperature_deck(vbe_load), environ,
            ["current_p", "current_1", "vbe_p", "vbe_1", "vbe_p_early", "vbe_1_early"], celsius)))
    codes = list(range(64))
    for group in range(TRIM_GROUPS):
        # Adjacent codes in one sweep, so each step settles one trim step
        size = len(codes) // TRIM_GROUPS
        part = codes[group * size:(group + 1) * size]
        name = f"trim_{group}"
        required = [f"{kind}_{code:02d}" for code in part for kind in ("current", "vbe", "early")]
        jobs.append((name, lambda name=name, part=part, required=required: blocks.run(
            folder, name, blocks.trim_deck(part, vbe_load, vdd), environ, required, TRIM_CELSIUS)))
    for units in (1, blocks.UNITS_P):
        name = f"noise_vbe_{units}"
        jobs.append((name, lambda name=name, units=units: blocks.run(
            folder, name,
            blocks.frontend_noise_deck(units, blocks.wire_load(macro, "vbe"), NOISE_LOW, NOISE_HIGH,
                                       NOISE_POINTS, with_vg=units == 1),
            environ, ["current", "vbe", "resistance"], corner_celsius)))
    jobs.append(("ota_loop", lambda: blocks.run(
        folder, "ota_loop", blocks.ota_loop_deck(NOISE_LOW, NOISE_HIGH, NOISE_POINTS), environ,
        ["ota_gain", "crossover", "vint_dc"], corner_celsius)))
    jobs.append(("ota_offset", lambda: blocks.run(
        folder, "ota_offset", blocks.ota_offset_deck(), environ, ["ota_offset"], corner_celsius)))
    wire_lines = f"CWV net 0 {vinv_wire:.6e}"
    unit = blocks.capacitor_unit(netlist)
    jobs.append(("vinv_parasitic", lambda: blocks.run(
        folder, "vinv_parasitic", blocks.parasitic_deck(PARASITIC_FREQUENCY, wire_lines, unit), environ,
        ["node_cap_ptat", "node_cap_vbe", "unit_cap"], corner_celsius)))

    progress(f"{len(jobs)} runs, {workers} at a time")
    results = run_jobs(jobs, workers)

    # Fit VBE and power against temperature
    rows = []
    for celsius in TEMPERATURES:
        name = frontend_name(celsius)
        figures = results[name]
        check_current(name, figures["current_1"])
        ratio = figures["current_p"] / figures["current_1"]
        if not RATIO_RANGE[0] < ratio < RATIO_RANGE[1]:
            raise FitError(f"{name}: current ratio {ratio:.3f} is outside {RATIO_RANGE}")
        check_settled(name, figures["vbe_p"], figures["vbe_p_early"])
        check_settled(name, figures["vbe_1"], figures["vbe_1_early"])
        rows.append((celsius, figures["vbe_1"], figures["current_1"], figures["vbe_p"],
                     figures["current_p"]))
    table = np.array(rows)
    celsius = table[:, 0]
    power_1 = table[:, 1] * table[:, 2]
    power_p = table[:, 3] * table[:, 4]
    vbe1, vbe1_residual = polynomial(junction_t(celsius, power_1, rth), table[:, 1], 3)
    vbep, vbep_residual = polynomial(junction_t(celsius, power_p, rth), table[:, 3], 3)

    # Fit delta VBE on its own, so its residual shows
    if np.any(junction_t(celsius, power_1, rth) != junction_t(celsius, power_p, rth)):
        raise FitError("QA's two junction temperatures differ, so delta VBE has no common axis")
    delta, delta_residual = polynomial(junction_t(celsius, power_1, rth), table[:, 3] - table[:, 1], 3)
    vbep = vbe1 + delta
    ambient = junction_t(celsius, 0.0, 0.0)
    power1, power1_residual = polynomial(ambient, power_1, 1)
    powerp, powerp_residual = polynomial(ambient, power_p, 1)

    # Fit the trim law
    trim = {}
    for group in range(TRIM_GROUPS):
        trim.update(results[f"trim_{group}"])
    currents = np.array([trim[f"current_{code:02d}"] for code in codes])
    vbes = np.array([trim[f"vbe_{code:02d}"] for code in codes])
    for code in codes:
        check_current(f"trim code {code}", currents[code])
        check_settled(f"trim code {code}", vbes[code], trim[f"early_{code:02d}"])
    scales = currents / currents[blocks.TRIM_MID]
    n = ideality(vbes, currents)

    # Take the OTA figures and the parasitic capacitance
    for name, figure in (("ota_loop", "vint_dc"), ("ota_offset", "ota_offset")):
        if abs(results[name][figure]) > DC_OFFSET_LIMIT:
            raise FitError(f"{name}: vint is {results[name][figure] * 1e3:.1f} mV off vg, "
                           "so the operating point is not the running one")
    ota_gain = results["ota_loop"]["ota_gain"]
    ota_offset = results["ota_offset"]["ota_offset"]
    crossover = results["ota_loop"]["crossover"]
    node = results["vinv_parasitic"]
    unit_cap = blocks.cmim_capacitance(unit[0], unit[1], coefficients, corner_celsius)
    if abs(node["unit_cap"] / unit_cap - 1) > 1e-3:
        raise FitError(f"ngspice gives {node['unit_cap'] * 1e15:.3f} fF for one capacitor unit, "
                       f"the kit's files {unit_cap * 1e15:.3f} fF")
    parasitics = (node["node_cap_ptat"] - at_corner["c_ptat"] - at_corner["c_int"],
                  node["node_cap_vbe"] - at_corner["c_vbe"] - at_corner["c_int"])
    for value in parasitics:
        if not 0 < value < 2e-12:
            raise FitError(f"parasitic capacitance at vinv {value * 1e15:.2f} fF is out of range")
    capacitors["c_par"] = float(np.mean(parasitics))

    # Integrate the noise over each sampling bandwidth
    sampled = {}
    taus = {}
    for units, key in ((1, 1), (blocks.UNITS_P, "p")):
        name = f"noise_vbe_{units}"
        check_current(name, results[name]["current"] / units)
        frequency, density = blocks.read_spectrum(os.path.join(folder, name, "spectrum.txt"))
        taus[key] = results[name]["resistance"] * vbe_load
        sampled[key] = sampled_noise(frequency, density, taus[key])
    frequency, density = blocks.read_spectrum(os.path.join(folder, "ota_loop", "spectrum.txt"))
    taus["ota"] = 1.0 / (2 * math.pi * crossover)
    ota_power = sampled_noise(frequency, density, taus["ota"])
    # The spectrum of vg already holds the pole of its own decoupling
    frequency, density = blocks.read_spectrum(os.path.join(folder, "noise_vbe_1", "vg_spectrum.txt"))
    reference_power = difference_power(frequency, density, HALF_PERIOD, NOISE_LOW, frequency[-1])
    cycles = output_noise(capacitors, sampled, ota_power, reference_power, corner_celsius)
    totals = {bit: sum(parts.values()) for bit, parts in cycles.items()}
    noise_sigma = math.sqrt(max(totals.values()))
    quiet = math.sqrt(max(sum(value for part, value in parts.items() if part != "reference")
                          for parts in cycles.values()))

    values = {"rth": rth_selfheating if self_heating else rth, "ideality": n, "ota_gain": ota_gain,
              "ota_offset": ota_offset, "quant_offset": 0.0, "noise_sigma": noise_sigma}
    for index in range(4):
        values[f"vbe1_c{index}"] = vbe1[index]
        values[f"vbep_c{index}"] = vbep[index]
    for index in range(2):
        values[f"power1_c{index}"] = power1[index]
        values[f"powerp_c{index}"] = powerp[index]
    for code in codes:
        values[f"trim_scale_{code:02d}"] = scales[code]
    values.update(capacitors)

    # Measure the integrator's own terms with given decisions, at the rth of the run
    spread = None
    values.update({key: 0.0 for key in steps.KEYS})
    if measured:
        progress("integrator steps with given decisions")
        terms, spread, _ = steps.measure(dict(values, rth=rth), corner_celsius,
                                         os.path.join(folder, "steps"), environ)
        values.update(terms)
        progress("measured terms: " + ", ".join(
            f"{key} {value:+.5f}" if key == "swap_gain" else f"{key} {value * 1e3:+.4f} mV"
            for key, value in terms.items())
                 + f", largest spread {spread * 1e3:.4f} mV")

    notes = {
        "runs": ", ".join(name for name, _ in jobs),
        "residuals": (f"largest fit residuals: vbe1 {vbe1_residual * 1e6:.2f} uV, vbep "
                      f"{vbep_residual * 1e6:.2f} uV, delta VBE {delta_residual * 1e6:.2f} uV, "
                      f"power1 {power1_residual * 1e9:.3f} nW, powerp {powerp_residual * 1e9:.3f} nW"),
        "rth": (f"npn13G2 rth at QA's own Nx={qa.get('nx', '1')} and selft={qa.get('selft', '1')} is "
                f"{rth:.5g} K/W, at selft=1 {rth_selfheating:.5g} K/W.",
                f"VBE is fit with the first, the file holds the {'second' if self_heating else 'first'}"),
        "cpar": (f"c_par: vinv in an AC run minus C_s and C_int, {parasitics[0] * 1e15:.2f} fF with "
                 f"C_ptat, {parasitics[1] * 1e15:.2f} fF with C_vbe"),
        "noise": (f"estimate from .noise: tau {taus[1] * 1e9:.2f} ns and {taus['p'] * 1e9:.2f} ns "
                  f"at vbe, {taus['ota'] * 1e9:.2f} ns at the OTA. b=0 cycle "
                  f"{math.sqrt(totals[0]) * 1e6:.1f} uV, b=1 cycle {math.sqrt(totals[1]) * 1e6:.1f} uV"),
        "quiet": f"without the change of vg it would be {quiet * 1e6:.1f} uV",
        "steps": ("Measured in a run of the macro with a stand-in quantizer that gives the decisions of",
                  "the ideal loop, at the corner's temperature: what each transfer added to vint beyond",
                  "the cycle equation, by bit and chop (delta_BC), and the extra offsets of the reset and",
                  "the C_int swap. They hold the switch charges, the settling of vint and vbe and the",
                  "ripple of vg. The model takes them as constant over temperature."
                  + (f" Largest spread of one term over its cycles {spread * 1e3:.4f} mV."
                     if spread is not None else " Not measured in this fit, so zero.")),
        "parts": ", ".join(f"{part} {math.sqrt(value) * 1e6:.1f} uV" for part, value in cycles[0].items()),
        "sources": (f"sampled at their nodes: vbe {math.sqrt(sampled[1]) * 1e6:.1f} uV at one unit, "
                    f"{math.sqrt(sampled['p']) * 1e6:.1f} uV at p units, OTA input "
                    f"{math.sqrt(ota_power) * 1e6:.1f} uV, vg change over half a period "
                    f"{math.sqrt(reference_power) * 1e6:.1f} uV"),
    }
    path = os.path.join(folder, "model_params.txt")
    write_parameters(path, corner, values, notes, vdd)
    progress(notes["residuals"])
    progress(f"wrote {path} in {time.monotonic() - started:.0f} s")
    return path


def write_parameters(path, corner, values, notes, vdd):
    """The parameter file, every key of KEYS in order, each with a short comment where it helps."""
    missing = [key for key in KEYS if key not in values]
    extra = [key for key in values if key not in KEYS]
    if missing or extra:
        raise FitError(f"parameter keys missing {missing}, unknown {extra}")
    for key in KEYS:
        if not math.isfinite(values[key]):
            raise FitError(f"{key} is not finite")
    comments = {
        "vbe1_c0": ("VBE_A at one unit and trim code 32, cubic in t = (Tj - 300.15 K)/100 K, "
                    f"from {len(TEMPERATURES)} transient operating points, {TEMPERATURES[0]} C to "
                    f"{TEMPERATURES[-1]} C", notes["residuals"]),
        "vbep_c0": ("VBE_A at p units, the VBE_A above plus delta VBE fitted on its own in the same form",),
        "power1_c0": ("QA's power at one unit, linear in t of the ambient temperature",),
        "powerp_c0": ("QA's power at p units",),
        "rth": notes["rth"],
        "ideality": ("slope of VBE_A against ln I over the 64 trim codes at 27 C",),
        "trim_scale_00": ("unit current over the current at code 32, at 27 C",),
        "c_vbe": ("cap_cmim instances of hs_scnet with the kit's area and perimeter terms, at 27 C",),
        "c_par": (notes["cpar"], "(switch junctions, OTA input gate, estimated wires)"),
        "ota_gain": ("open-loop DC gain at 10 Hz in the ph2 transfer with C_ptat and the quantizer load",),
        "ota_offset": ("vint - vg in unity feedback through the reset switch, nominal devices",),
        "quant_offset": ("nominal devices, so the quantizer has no offset",),
        "delta_00": notes.get("steps", ("integrator terms not measured in this fit, so zero",)),
        "noise_sigma": ("Estimate from .noise runs, not a measured figure. The front end and the OTA",
                        "are integrated from 1 kHz up to 1/(4 tau) of their node, the change of vg",
                        "between the two samples over its whole spectrum. With kT/C of two samples on",
                        "C_s, each is referred to vint through the capacitor ratios, added in power.",
                        notes["sources"], notes["noise"], f"b=0 parts at vint: {notes['parts']}",
                        notes["quiet"]),
    }
    lines = [f"# hatsense model parameters at corner {corner}, {vdd} V",
             "# Written by model/fit.py from ngspice runs of the block netlists.",
             f"# Runs: {notes['runs']}", "", f"corner {corner}", ""]
    for key in KEYS:
        if key in comments and lines[-1]:
            lines.append("")
        lines.extend(f"# {comment}" for comment in comments.get(key, ()))
        lines.append(f"{key} {values[key]:.10g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description="Fit the hatsense model at the corner of $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--self-heating", action="store_true",
                        help="write the card's rth at selft=1, so the model adds QA's self-heating")
    arguments = parser.parse_args()
    if not arguments.dir:
        print("fit: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        path = parameters(os.environ, arguments.dir, arguments.workers, arguments.self_heating)
    except (FitError, blocks.SimulationError, steps.StepError, steps.macro.RunError,
            steps.bitstream.WaveformError, ValueError, KeyError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"parameter file {path}")
    print(f"fit_wall_s = {time.monotonic() - started:.1f}")
    print(f"fit_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
