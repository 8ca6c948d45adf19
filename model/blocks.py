# hatsense block simulations for the model fit

import ast
import math
import os
import re
import subprocess

import numpy as np

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HBT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"

# QA at p units of current when sel_a is high and sel_b low
UNITS_P = 8
TRIM_MID = 32

SI_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
# gmin stepping often fails on the bias cores and source stepping then
# converges, so only a failed source stepping or a transient op fails a run
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|no such vector"
                      r"|transient op|singular matrix|source stepping failed|iteration limit"
                      r"|cannot|not found|syntax", re.I)


class SimulationError(Exception):
    pass


# Numbers and expressions of the kit's files

def number(text):
    """A SPICE number with its scale suffix (5.77u, 1e-15, 10f)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SI_SUFFIX.get(suffix, 1.0)


def evaluate(expression, names):
    """Value of a SPICE parameter expression of numbers, names and + - * / **."""
    text = expression.strip().strip("'\"{}")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise ValueError(f"unknown name {node.id} in {expression!r}")
            return names[key]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            for kind, operation in operations.items():
                if isinstance(node.op, kind):
                    return operation()
        raise ValueError(f"unsupported expression {expression!r}")

    return walk(ast.parse(text, mode="eval"))


def joined_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def assignments(text):
    """name=value pairs of a line, allowing quoted expressions and spaces around '='."""
    text = re.sub(r"\s*=\s*", "=", text)
    pairs = re.findall(r"([A-Za-z_][A-Za-z0-9_]*)=('[^']*'|\{[^}]*\}|\S+)", text)
    return [(name.lower(), value) for name, value in pairs]


def subcircuit(text, name):
    """Joined lines of one .subckt block, the .subckt line first."""
    block = None
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            block = [line]
        elif block is not None:
            if words[0].lower() == ".ends":
                return block
            block.append(line)
    raise ValueError(f"no subcircuit {name}")


def instance(block, name):
    """Parameters of one instance line of a subcircuit block."""
    for line in block:
        words = line.split()
        if words[0].lower() == name.lower():
            return dict(assignments(line))
    raise ValueError(f"no instance {name}")


# Thermal resistance of npn13G2

def rth_npn13g2(model_text, parameters):
    """The rth expression of the npn13G2 model card evaluated at an instance's parameters."""
    block = subcircuit(model_text, "npn13G2")
    given = {key.lower(): value for key, value in parameters.items()}
    names = {}
    for line in block:
        if line.lower().startswith(".param"):
            for key, value in assignments(line[len(".param"):]):
                names[key] = evaluate(str(given.pop(key, value)), names)
    if given:
        raise ValueError(f"npn13G2 has no parameter {sorted(given)[0]}")
    for line in block:
        for key, value in assignments(line):
            if key == "rth":
                return evaluate(value, names)
    raise ValueError("the npn13G2 model card has no rth")


# Capacitance of cap_cmim

def cap_library(header_text):
    """Path and section of the capacitor corner library that a header loads."""
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and "cornercap" in words[1].lower():
            return words[1], words[2]
    raise ValueError("the header loads no capacitor corner library")


def cmim_coefficients(header_text):
    """Area (F/um^2) and perimeter (F/um) coefficients and temperature terms of cap_cmim.

    Read from the section of the corner library that the header names and
    from the model file that the section includes.
    """
    path, section = cap_library(header_text)
    with open(path, encoding="latin-1") as handle:
        corner_lines = handle.read().splitlines()
    names = {}
    include = None
    inside = False
    for line in corner_lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
        elif words[0].lower() == ".endl":
            inside = False
        elif inside and words[0].lower() == ".param":
            for key, value in assignments(line[len(".param"):]):
                names[key] = evaluate(value, names)
        elif inside and words[0].lower() == ".include":
            include = os.path.join(os.path.dirname(path), words[1].strip("'\""))
    if include is None:
        raise ValueError(f"{path} section {section}: no model file")
    with open(include, encoding="latin-1") as handle:
        model_text = handle.read()
    model = None
    for line in joined_lines(model_text):
        if re.match(r"\.model\s+cmim_core\s", line, re.I):
            model = dict(assignments(line.replace("(", " ").replace(")", " ")))
    if model is None:
        raise ValueError(f"{include}: no cmim_core model")
    scale = dict(assignments(instance_parameters(subcircuit(model_text, "cap_cmim"))))["sf"]
    unit = evaluate(scale, names)
    return {"area": evaluate(model["cj"], names) / unit ** 2,
            "perimeter": evaluate(model["cjsw"], names) / unit,
            "tc1": evaluate(model.get("tc1", "0"), names), "tc2": evaluate(model.get("tc2", "0"), names),
            "tnom": evaluate(model.get("tnom", "27"), names), "unit": unit}


def instance_parameters(block):
    """The .param lines of a subcircuit block as one string."""
    return " ".join(line[len(".param"):] for line in block if line.lower().startswith(".param"))


def cmim_capacitance(width, length, coefficients, celsius=None):
    """Capacitance of one cap_cmim of width and length in metres, at celsius (default TNOM)."""
    area = coefficients["area"] * width * length
    perimeter = coefficients["perimeter"] * 2 * (width + length)
    value = area + perimeter
    if celsius is not None:
        delta = celsius - coefficients["tnom"]
        value *= 1 + coefficients["tc1"] * delta + coefficients["tc2"] * delta ** 2
    return value


def scnet_capacitors(netlist_text, coefficients, celsius=None):
    """C_vbe, C_ptat and C_int of hs_scnet, from its XCV*, XCP* and XCI* cap_cmim instances."""
    block = subcircuit(netlist_text, "hs_scnet")
    totals = {"c_vbe": 0.0, "c_ptat": 0.0, "c_int": 0.0}
    counts = dict.fromkeys(totals, 0)
    prefixes = {"xcv": "c_vbe", "xcp": "c_ptat", "xci": "c_int"}
    for line in block[1:]:
        words = line.split()
        key = prefixes.get(words[0][:3].lower())
        if key is None:
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if model.lower() != "cap_cmim":
            raise ValueError(f"hs_scnet {words[0]}: {model} is not a cap_cmim")
        parameters = dict(assignments(line))
        copies = number(parameters.get("m", "1"))
        totals[key] += copies * cmim_capacitance(number(parameters["w"]), number(parameters["l"]),
                                                 coefficients, celsius)
        counts[key] += 1
    for key, count in counts.items():
        if count == 0:
            raise ValueError(f"hs_scnet has no capacitor for {key}")
    return totals


# Running ngspice

def write_deck(folder, name, body, environ, celsius=None):
    """The deck of one run in its own folder, with the corner's header and cells."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    temperature = f".temp {celsius}\n" if celsius is not None else ""
    text = (f"* hatsense model fit, {name}\n"
            f".include {environ['SIGNOFF_HEADER']}\n{temperature}"
            f".include {environ['SIGNOFF_NETLIST']}\n"
            f".include {os.path.join(environ['PDK_ROOT'], STDCELLS)}\n\n{body}")
    path = os.path.join(run_folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


SOURCE_STEPPING = "starting source stepping"
SINGULAR = "singular matrix"


def check_log(text, celsius=None):
    """Figures printed as 'name = value' by a run's log. Raises on any sign of failure.

    A singular matrix met by gmin stepping before a source stepping that went
    on to converge is no failure, as gmin stepping itself is not.
    """
    lines = text.splitlines()
    lowered = [line.lower() for line in lines]
    stepped = [index for index, line in enumerate(lowered) if SOURCE_STEPPING in line]
    recovered = stepped and not any("source stepping failed" in line for line in lowered)
    reasons = [line.strip() for index, line in enumerate(lines) if FAILURES.search(line)
               and not (recovered and SINGULAR in lowered[index] and index < stepped[-1])]
    if reasons:
        raise SimulationError(reasons[0])
    if celsius is not None:
        temperatures = [float(value) for value in ANALYSIS_TEMP.findall(text)]
        if not temperatures:
            raise SimulationError("the log names no analysis temperature")
        if any(abs(value - celsius) > 1e-6 for value in temperatures):
            raise SimulationError(f"ran at {temperatures[0]} C, not at {celsius} C")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure: {line.strip()}") from None
            if not math.isfinite(value):
                raise SimulationError(f"figure is not finite: {line.strip()}")
            figures[match.group(1).lower()] = value
    return figures


def run(folder, name, body, environ, required, celsius=None):
    """Run one deck with one ngspice thread and return its figures.

    Raises SimulationError when ngspice fails, the temperature override did not
    take, or a required figure is missing.
    """
    if "SPICE_USERINIT_DIR" not in environ:
        raise SimulationError("SPICE_USERINIT_DIR is not set, so the kit's models would not load")
    deck = write_deck(folder, name, body, environ, celsius)
    run_folder = os.path.dirname(deck)
    env = dict(environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = os.path.join(run_folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {result.returncode}, see {log}")
    try:
        figures = check_log(result.stdout, celsius)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}, see {log}") from None
    missing = [key for key in required if key.lower() not in figures]
    if missing:
        raise SimulationError(f"{name}: no figure {missing[0]} in {log}")
    return figures


def read_spectrum(path):
    """Frequency and values of a two-column wrdata file."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if rows.shape[0] < 10 or rows.shape[1] < 2 or not np.all(np.isfinite(rows[:, :2])):
        raise SimulationError(f"{path}: unreadable spectrum")
    return rows[:, 0], rows[:, 1]


# Decks

def trim_bits(code):
    """Bits t5..t0 of a trim code."""
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def frontend_cells(trim_lines, sel):
    """Bias and front end with the trim bits and selects tied through kit resistors."""
    return f"""* bias and front end
XB vdd 0 vg vq vbp vbn hs_bias
X1 vdd 0 vbn t5 t4 t3 t2 t1 t0 sel_a sel_b vbe hs_frontend

* tie the trim bits through kit resistors
{trim_lines}
* steer the units through kit resistors
{sel}
XRSA sa sel_a 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XRSB sb sel_b 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
"""


def trim_ties(code):
    """Resistor ties of the trim bits to vdd or ground for a fixed code."""
    return "\n".join(f"XRT{5 - index} {'vdd' if bit else '0'} t{5 - index} 0 rppd w=0.5e-6 l=20e-6 m=1 b=0"
                     for index, bit in enumerate(trim_bits(code)))


def temperature_deck(load):
    """QA at p units for 10 us, then at one unit, at trim code 32, from a supply ramp."""
    sel = ("Vsa sa 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0)\n"
           "Vsb sb 0 pwl(0 0 10u 0 10.001u {vdd})")
    return f"""* supply ramp, so that the bias starts as at power-up
Vdd vdd 0 pwl(0 0 1u {{vdd}})

{frontend_cells(trim_ties(TRIM_MID), sel)}
* sampling capacitors on vbe
CL vbe 0 {load:.6e}

.option method=gear reltol=1e-4
.save v(vbe) @q.x1.xqa.qnpn13g2[ie]

.control
tran 2n 20u uic

* measure QA at p units and at one unit
let iqa = abs(@q.x1.xqa.qnpn13g2[ie])
meas tran current_p FIND iqa AT=9.9u
meas tran current_1 FIND iqa AT=19.9u
meas tran vbe_p FIND v(vbe) AT=9.9u
meas tran vbe_1 FIND v(vbe) AT=19.9u
meas tran vbe_p_early FIND v(vbe) AT=8.9u
meas tran vbe_1_early FIND v(vbe) AT=18.9u
print current_p
print current_1
print vbe_p
print vbe_1
print vbe_p_early
print vbe_1_early
.endc
.end
"""


# Trim sweep: the first code settles from the supply ramp, each later one
# for TRIM_WINDOW after its bits step, and VBE is read TRIM_READ before the
# end of its window and TRIM_EARLY before that, to check that it settled.
TRIM_FIRST = 12e-6
TRIM_WINDOW = 4e-6
TRIM_READ = 0.1e-6
TRIM_EARLY = 1e-6
TRIM_EDGE = 10e-9


def trim_windows(codes):
    """End time of each code's window in one trim sweep."""
    return [TRIM_FIRST + index * TRIM_WINDOW for index in range(len(codes))]


def trim_deck(codes, load, vdd):
    """QA at one unit at each trim code in turn, in one transient from a supply ramp.

    Adjacent codes differ by one trim step, so each window after the first
    only settles a step of 2.5 % in the unit current, not a power-up.
    """
    ends = trim_windows(codes)
    sources = []
    for index in range(6):
        bit = 5 - index
        points = []
        level = None
        for number, code in enumerate(codes):
            value = vdd if trim_bits(code)[index] else 0.0
            start = 0.0 if number == 0 else ends[number - 1]
            if level is None:
                points.append(f"0 {value}")
            elif value != level:
                points.append(f"{start:.6e} {level} {start + TRIM_EDGE:.6e} {value}")
            level = value
        sources.append(f"Vt{bit} s{bit} 0 pwl({' '.join(points)})\n"
                       f"XRT{bit} s{bit} t{bit} 0 rppd w=0.5e-6 l=20e-6 m=1 b=0")
    sel = "Vsa sa 0 0\nVsb sb 0 pwl(0 0 1u {vdd})"
    reads = []
    for code, end in zip(codes, ends):
        reads.append(f"""meas tran current_{code:02d} FIND iqa AT={end - TRIM_READ:.6e}
meas tran vbe_{code:02d} FIND v(vbe) AT={end - TRIM_READ:.6e}
meas tran early_{code:02d} FIND v(vbe) AT={end - TRIM_READ - TRIM_EARLY:.6e}
print current_{code:02d}
print vbe_{code:02d}
print early_{code:02d}
""")
    sources_text = "\n".join(sources)
    return f"""* supply ramp, so that the bias starts as at power-up
Vdd vdd 0 pwl(0 0 1u {{vdd}})

* trim bits, each stepping where the code of the next window needs it
{sources_text}

{frontend_cells("", sel)}
* sampling capacitors on vbe
CL vbe 0 {load:.6e}

.option method=gear reltol=1e-4
.save v(vbe) @q.x1.xqa.qnpn13g2[ie]

.control
tran 2n {ends[-1]:.6e} uic
let iqa = abs(@q.x1.xqa.qnpn13g2[ie])
{''.join(reads)}.endc
.end
"""


def frontend_noise_deck(units, wire_load, low, high, points, with_vg=False):
    """Noise spectrum of vbe with QA at one or p units, and vbe's output resistance.

    The sampling capacitors are left off, so the spectrum stays flat up to
    far above the sampling bandwidth that the fit integrates it over. With
    with_vg it also writes the noise spectrum of the reference vg.
    """
    reference = ""
    if with_vg:
        reference = (f"noise v(vg) vdd dec {points} {low} {high}\n"
                     "setplot noise3\nwrdata vg_spectrum.txt onoise_spectrum\n")
    selected = "{vdd}"
    sel = (f"Vsa sa 0 {selected if units == UNITS_P else 0}\n"
           f"Vsb sb 0 {0 if units == UNITS_P else selected}")
    return f"""Vdd vdd 0 dc {{vdd}} ac 1

{frontend_cells(trim_ties(TRIM_MID), sel)}
* wire load between the blocks
CW vbe 0 {wire_load:.6e}

* test current for the output resistance
Iz 0 vbe dc 0 ac 0

* guide the operating point to the running state of the bias core
.nodeset v(xb.g)={{vdd-0.35}} v(vbn)=0.3

.control
op
let current = abs(@q.x1.xqa.qnpn13g2[ie])
let vbe = v(vbe)
print current
print vbe
noise v(vbe) vdd dec {points} {low} {high}
setplot noise1
wrdata spectrum.txt onoise_spectrum
setplot const
alter @vdd[acmag] = 0
alter @iz[acmag] = 1
ac lin 1 {low} {low}
let resistance = abs(v(vbe))
print resistance
{reference}.endc
.end
"""


def integrator_cell(controls, reference="vg"):
    """hs_scnet and hs_ota with the switch controls tied, vinv broken out as ota and net."""
    ties = "\n".join(f"XRC{index + 1} {level} {name} 0 rppd w=0.5e-6 l=5e-6 m=1 b=0"
                     for index, (name, level) in enumerate(controls))
    return f"""* tie the switch controls
{ties}

* bias, references and front end, QA at one unit, trim code 32
XBIAS vdd 0 vg vq vbp vbn hs_bias
XFE vdd 0 vbn vdd 0 0 0 0 0 0 vdd vbe hs_frontend

* integrator, with the loop broken at the inverting input
XSC vdd 0 vbe vg net vint p_vg p_inv v_vg v_inv v_lo v_hi_n i_nor i_nor_n i_swp i_swp_n rst rst_n hs_scnet
XOTA vdd 0 vbp vbn ota {reference} vint hs_ota

* quantizer and its latch as the load of vint, held in reset
XQ vdd 0 vbp vint vq clkq qa qb hs_quant
XRQ vdd clkq 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XLA d qb dn vdd 0 sg13g2_nor2_1
XLB dn qa d vdd 0 sg13g2_nor2_1
"""


# ph2 with b = 0, c = 0: C_ptat on vinv, C_vbe parked
TRANSFER_PTAT = (("p_vg", 0), ("p_inv", "vdd"), ("v_vg", "vdd"), ("v_inv", 0), ("v_lo", "vdd"),
                 ("v_hi_n", "vdd"), ("i_nor", "vdd"), ("i_nor_n", 0), ("i_swp", 0),
                 ("i_swp_n", "vdd"), ("rst", 0), ("rst_n", "vdd"))
# ph2 with b = 1, c = 0: C_vbe on vinv, C_ptat parked on vg
TRANSFER_VBE = (("p_vg", "vdd"), ("p_inv", 0), ("v_vg", 0), ("v_inv", "vdd"), ("v_lo", "vdd"),
                ("v_hi_n", "vdd"), ("i_nor", "vdd"), ("i_nor_n", 0), ("i_swp", 0),
                ("i_swp_n", "vdd"), ("rst", 0), ("rst_n", "vdd"))
# ph1 with reset, c = 0: the OTA in unity feedback
RESET = (("p_vg", "vdd"), ("p_inv", 0), ("v_vg", "vdd"), ("v_inv", 0), ("v_lo", "vdd"),
         ("v_hi_n", "vdd"), ("i_nor", "vdd"), ("i_nor_n", 0), ("i_swp", 0), ("i_swp_n", "vdd"),
         ("rst", "vdd"), ("rst_n", 0))


def ota_loop_deck(low, high, points):
    """Open-loop DC gain, loop crossover and input-referred noise of the OTA in the transfer."""
    return f"""Vdd vdd 0 {{vdd}}

{integrator_cell(TRANSFER_PTAT, "vgq")}
* hold the DC point, open above a few hertz
Lservo vint net 1e12

* Feed vg to the OTA through a lossless LC low-pass. It leaves the DC point
* alone and keeps the noise of the reference out of the OTA's own.
Lquiet vg vgq 1e6
Cquiet vgq 0 1e-3

* series injection at the inverting input
Vi ota net dc 0 ac 1

.option rshunt=1e12
.nodeset v(xbias.g)={{vdd-0.35}} v(vbn)=0.3

.control
op
let vint_dc = v(vint) - v(vg)
print vint_dc

* gain of the OTA itself and the loop gain
ac dec 20 10 1g
let gain = abs(v(vint) / (v(ota) - v(vgq)))
let loop = abs(v(net) / v(ota))
let gain_dc = gain[0]
let ota_gain = gain_dc
print ota_gain
meas ac crossover WHEN loop=1 FALL=1
print crossover

* input-referred noise at the break
noise v(vint) vi dec {points} {low} {high}
setplot noise1
wrdata spectrum.txt inoise_spectrum
.endc
.end
"""


def ota_offset_deck():
    """OTA output in unity feedback through the reset switch, against vg."""
    return f"""Vdd vdd 0 {{vdd}}

{integrator_cell(RESET).replace(" net vint ", " vinv vint ").replace(" ota vg vint hs_ota", " vinv vg vint hs_ota")}
.nodeset v(xbias.g)={{vdd-0.35}} v(vbn)=0.3

.control
op
let offset = v(vint) - v(vg)
let ota_offset = offset
print ota_offset
.endc
.end
"""


def parasitic_deck(frequency, wire_lines, unit):
    """Capacitance at vinv in each transfer, with vint held at vg and vbe at a fixed level.

    A 1 A test current into vinv gives its admittance, and the imaginary
    part over omega is every capacitance on the node to AC ground. A lone
    cap_cmim of width and length unit is measured the same way, to check
    the capacitance that the fit reads from the kit's files.
    """
    cells = []
    for tag, controls in (("ptat", TRANSFER_PTAT), ("vbe", TRANSFER_VBE)):
        body = integrator_cell(controls).replace("XFE vdd 0 vbn vdd 0 0 0 0 0 0 vdd vbe hs_frontend",
                                                 "Vvbe vbe 0 0.7")
        cells.append(f".subckt cell_{tag} vdd\n{body}\n* vinv as in the macro\n"
                     f"Vfeed ota net 0\nLdc net vg 1e12\nEhold vint 0 vg 0 1\n"
                     f"{wire_lines}\nItest 0 net dc 0 ac 1\n.ends cell_{tag}\n")
    return f"""Vdd vdd 0 {{vdd}}

{''.join(cells)}
Xptat vdd cell_ptat
Xvbe vdd cell_vbe

* one capacitor unit alone
XCREF cref 0 cap_cmim w={unit[0]:.6e} l={unit[1]:.6e} m=1
Iref 0 cref dc 0 ac 1
Rref cref 0 1e15

.option rshunt=1e12
.nodeset v(xptat.xbias.g)={{vdd-0.35}} v(xptat.vbn)=0.3
.nodeset v(xvbe.xbias.g)={{vdd-0.35}} v(xvbe.vbn)=0.3

.control
op
ac lin 1 {frequency} {frequency}
let cap_ptat = imag(1 / v(xptat.net)) / (2 * pi * {frequency})
let cap_vbe = imag(1 / v(xvbe.net)) / (2 * pi * {frequency})
let node_cap_ptat = cap_ptat
print node_cap_ptat
let node_cap_vbe = cap_vbe
print node_cap_vbe
let unit_cap = imag(1 / v(cref)) / (2 * pi * {frequency})
print unit_cap
.endc
.end
"""


def capacitor_unit(netlist_text):
    """Width and length of hs_scnet's first XCP instance, in metres."""
    for line in subcircuit(netlist_text, "hs_scnet")[1:]:
        if line.split()[0].lower().startswith("xcp"):
            parameters = dict(assignments(line))
            return number(parameters["w"]), number(parameters["l"])
    raise ValueError("hs_scnet has no XCP instance")


def wire_load(hatsense_text, node):
    """Estimated wire capacitance on a node of the macro, from spice/hatsense.spice."""
    block = subcircuit(hatsense_text, "hatsense")
    total = 0.0
    found = False
    for line in block[1:]:
        words = line.split()
        if words[0].lower().startswith("c") and node.lower() in (words[1].lower(), words[2].lower()):
            total += number(words[3])
            found = True
    if not found:
        raise ValueError(f"hatsense has no wire load on {node}")
    return total


def header_value(header_text, kind):
    """The supply (.param vdd) or the temperature (.temp) that a corner's header sets."""
    pattern = {"vdd": r"^\s*\.param\s+vdd\s*=\s*(\S+)", "temp": r"^\s*\.temp\s+(\S+)"}[kind]
    values = re.findall(pattern, header_text, re.I | re.M)
    if len(values) != 1:
        raise ValueError(f"the header sets {kind} {len(values)} times, not once")
    return number(values[0])
