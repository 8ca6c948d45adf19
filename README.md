# hatsense

hatsense is an on-die temperature sensor for a power-management chip on IHP
SG13G2. A diode-connected npn13G2 gives VBE and, with its current switched
between one and eight matched units, the difference delta-VBE. A first-order
charge-balancing incremental delta-sigma modulator adds alpha times delta-VBE
or subtracts VBE on a switched-capacitor integrator every clock cycle, so the
density of ones in its bitstream is

    mu = alpha*dVBE / (VBE + alpha*dVBE),    T[K] = A*mu + B

The quantizer is a DTMOS body-input track-and-latch. Its input pair is
sg13_lv PMOS with the gates at VSS and the signals on the n-well bodies, each
input in its own well, so its common-mode range reaches the upper rail with no
level shifter. The macro runs from a 1 MHz clock at 1.08 V to 1.32 V over
-40 C to 125 C.

```
            trim[5:0]                                    chop, rst_int
               |                                               |
 hs_bias ---> hs_frontend --vbe--> hs_scnet ---> hs_ota --vint--> hs_quant --qa,qb--> hs_ctrl --bs-->
 (PTAT I, vg,  (QA, QB, 9 unit     (C_vbe, C_ptat,   (folded       (DTMOS body        (phases, SR latch,
  vq, biases)   sources, trim)      C_int, switches)  cascode)      inputs, vq ref)    selects, reset gate)
```

## State of the design

The five analog leaves and hs_ctrl are built, and the whole macro converts at
transistor level in ngspice at tt, slow_cold and fast_hot and tracks
temperature from -40 C to 125 C. hs_quant and hs_ota are drawn by short
Magic scripts (layout/), pass DRC and LVS in their own configurations, and
are simulated as extracted netlists in every row of the macro. hs_frontend
and hs_scnet have configurations of their own with their drawn rows pending
until they are drawn. The decimation logic hs_decim (rtl/) counts the
bitstream over 512 or 4096 cycles and goes through the kit's stock OpenROAD
flow. A real-number SystemVerilog model of the macro (model/) takes its
parameters from block simulations at each corner, agrees with the
transistors to a few hundredths of a count over 200 cycles, and carries the
fine and coarse error rows. The datasheet is doc/datasheet.md. Every locked
row is met, and signoff/pending lists the project's own items that are not,
with their reasons. CI prints it.

The trim of hs_frontend is built from groups of one unit device, so its 64
steps are even at every corner (doc/trim.rst). Its mirror chain keeps its
NMOS outputs under cascodes and copies the bias core at the core's own
drain voltage, so the reading moves by about 0.3 C/V of supply at tt.
hs_ctrl opens the plate switches on the OTA side of each sampling capacitor
before those on its signal side, so the charge they leave does not depend
on VBE.

Whole-circuit transients on this kit stop now and then on "timestep too
small" when Newton diverges in a MOS model that has no voltage limiting. The
whole-circuit benches therefore run the macro in parts of 20 cycles, each
from the node voltages that the part before saved, and run a part that stops
again on a finer time grid (benches/macro.py, and the note on whole-circuit
transients in doc/failures/).

## Model and logic

The model (model/hatsense_model.sv) steps the integrator once a cycle with
the architecture's cycle equation and the terms that the transistors add to
it. Its parameters come from block simulations at each corner
(model/fit.py, model/blocks.py): hs_frontend with hs_bias at ten
temperatures and all 64 trim codes (VBE at one unit and delta-VBE, each a
cubic in the junction temperature, delta-VBE fitted on its own), the
capacitors of hs_scnet read from the netlist, hs_ota's gain and offset in
its integrator configuration, and .noise of the front end, the OTA and the
vg reference. A 44-cycle run of the macro with forced decisions
(model/steps.py) measures what each transfer adds to vint beyond the
equation, by bit, chop state and the bit before, and what the integrator
reset and the C_int swap leave. hs_quant stays on vint in that run and only
the value of its decision is forced, so its load and kickback are the
macro's own.

mod_run runs the macro's 200-cycle record and, beside it, fits the model at
its corner and runs it over the same cycles, so one transistor record a
corner gives both the count and the model's agreement. Both sides run
npn13G2 without self-heating there, because self-heating stalls the
transient at zero current. The model bench (benches/model.py) fits the model
again with the kit's thermal resistance of npn13G2, runs it with hs_decim
in Icarus (model/model_tb.sv, model/evaluate.py), trims it with the
datasheet's procedure for 30 noise seeds and a die 0.1 C above and below
27 C, and sweeps every trim code that was chosen from -40 C to 125 C, on a
1 C grid for fine and a 0.25 C grid for coarse conversions. fine_error_c and
coarse_error_c are the worst over all of them. A and B, the trim target and
the trim step are fixed for every part. They come from the typical corner's
model by `make transfer`, which writes the generated files
model/transfer.json and model/typical_params.txt.

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit
98ca2ae. hs_quant and hs_ota are simulated as their extracted layouts and
the other leaves as schematics, so signoff marks the rows "met on the
schematic". Mismatch rows use 30 fixed-seed samples at tt. The model rows
come from the real-number model with parameters fitted at each corner. A
dash means the corner is not one of the row's.

| row | limit | tt | slow_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- |
| quantizer_decision, wrong decisions at 1.08 V, -40 and 125 C | 0 | 0 | 0 | 0 | met, extracted |
| quantizer_forward_bias, mV | at most 400 | 135 | 172 | 96 | met, extracted |
| quantizer_decision_low_cm (stretch), wrong decisions at 0.2 V | 0 | 0 | 0 | 0 | met, extracted |
| quantizer_offset, mV sigma | at most 20 | 8.52 | - | - | met, extracted |
| current_ratio_error, % sigma at 1.08 V, -40 C | at most 0.6 | 0.370 | - | - | met, schematic |
| ota_dc_gain, dB | at least 55 | 68.9 | 70.7 | 64.9 | met, hs_ota extracted |
| ota_phase_margin, degrees | at least 55 | 58.5 | 60.4 | 56.2 | met, hs_ota extracted |
| bias_startup, us | at most 20 | 0.114 | 0.271 | 0.141 | met, schematic, and the start-up fault is caught |
| supply_current, uA at 1.2 V, 27 C | at most 40 | 38.98 | - | - | met |
| modulator_count, counts | at most 3 | 0.20 | 0.54 | 0.39 | met |
| modulator_monotonic, counts | at least 1 | 3 | - | - | met |
| model_agreement, counts over 200 cycles | at most 3 | 0 | 0 | 1 | met, model against transistors |
| fine_error, C after trim, 4096 cycles | at most 2.5 | 0.83 | 0.54 | 0.65 | met, model, and the C_ptat fault is caught |
| fine_error_stretch, C | at most 1.5 | 0.83 | 0.54 | 0.65 | met, model |
| fine_resolution, C rms | at most 0.2 | 0.108 | 0.107 | 0.104 | met, model, noise estimated from .noise |
| coarse_error, C after trim, 512 cycles | at most 5 | 1.60 | 1.60 | 1.60 | met, model |
| coarse_cycles, cycles | at most 512 | 512 | 512 | 512 | met, counted on hs_decim in Icarus |
| logic_bench, failed checks | 0 | 0 | - | - | met, and the late coarse end fault is caught |
| logic_reset, unknown outputs | 0 | 0 | - | - | met |
| logic_setup_slack and logic_hold_slack, ns | at least 0 | 299.0 setup, 0.128 hold | - | - | met, routed, slow and fast Liberty with a 5 % derate |
| logic_derate, % | at least 5 | 5 | - | - | met |
| logic_route, violations | 0 | 0 | - | - | met, router and the kit's DRC deck without its density rules |
| ota_offset (the project's own), mV at 3 sigma | at most 3 | 1.60 | - | - | met, extracted |
| ctrl_selects (the project's own), wrong select values | 0 | 0 | 0 | 0 | met |
| ctrl_steering (the project's own), extra select changes | 0 | 0 | 0 | 0 | met |
| quantizer_decision_drawn (signoff/hs_quant.toml) | 0 | 0 | 0 | 0 | met, extracted, with DRC clean, LVS matched and the merged-well fault caught |
| ota_phase_margin_drawn (signoff/hs_ota.toml), degrees | at least 55 | 58.5 | 60.4 | 56.3 | met, extracted, with DRC clean and LVS matched |

The model bench's own 200-cycle transistor records counted 77, 60 and 103
ones at tt, slow_cold and fast_hot, and the model 77, 60 and 102. The
residue-corrected counts, which resolve about 0.01 count, differ by 0.19,
0.44 and 0.25 counts, which is the model's own error over the record. The
one-point trim moved the code to 31, 29 and 32. The resolution is the
quantization floor of 0.054 C and the noise of 30 seeded conversions at
27 C, 0.094 C, 0.092 C and 0.088 C. A and B, the trim target and the trim
step are 767.90 C, -267.86 C, 26.85 C and -0.187 C a code, from the typical
corner's model (make transfer). hs_decim routes to 319 cells, and the flow
estimates its supply at 3.4 uA at 1.2 V, quoted apart from the macro.

The 200-cycle mod_run counts 77 ones at tt, 60 at slow_cold and 103 at
fast_hot, against 200 times mu = 0.3840, 0.2973 and 0.5131 from the same
runs' VBE and delta-VBE. mod_sweep counts 18, 21, 24, 28 and 31 of 60 at
-40, 0, 40, 85 and 125 C. Outside CI, `make crossings` met every
row at nine crossed corners (doc/crossings.rst), `make settings` found the
same 30 bits as a reltol 1e-4, 0.5 ns reference (doc/timing.rst), and `make
model_checks` kept the fine error within 1.58 C with OTA offsets of 3 mV,
3-sigma mismatch and the crossed corners (doc/model_checks.rst).

## Commands

On a fresh machine with the tools of this project's image, run from the top
of the checkout:

| command | what it does |
| --- | --- |
| `make conversion` | netlists and draws the cells, runs one 200-cycle conversion at typical with the model fitted beside it, prints its progress a part at a time, and ends with the count, mu and the reading in degrees |
| `make test` | netlists the schematics, draws the layouts and runs the project's tests (pytest) |
| `make layout` | draws hs_quant and hs_ota into build/layout/ |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn cells (doc/layout_rules.rst) |
| `make signoff` | runs the whole sign-off of signoff/hatsense.toml |
| `make crossings` | runs each block bench at nine crossing corners outside CI (doc/crossings.rst) |
| `make settings` | compares the first 30 cycles at tt with a tight-tolerance reference (doc/timing.rst) |
| `make figures` | redraws the schematic and layout pictures in doc/ |
| `make transfer` | fits A, B, the trim target and the trim step on the typical corner's model and writes model/transfer.json and model/typical_params.txt |
| `make model_checks` | runs the model with OTA offsets and 3-sigma mismatch, and trims it at the crossed corners, outside CI (doc/model_checks.rst) |
| `make agreement` | compares the model with the transistors over mod_run's record at a second temperature of each corner, outside CI (doc/model_checks.rst) |
| `make trim_mismatch` | sweeps the trim of 30 fixed-seed mismatch samples at slow_cold, outside CI (doc/trim.rst) |
| `make logic` | runs hs_decim's self-checking testbench around the model in Icarus |
| `make flow` | takes hs_decim through the kit's stock OpenROAD flow into build/logic_flow |
| `python3 doc/plots.py --run DIR` | draws the datasheet's plots from a sign-off run folder (DIR is build/signoff/hatsense after `make signoff`) |

`.ci/run` installs what CI needs (make, rsync, numpy, scipy, pytest, klayout,
matplotlib), checks for ngspice, xschem, magic, iverilog, yosys, openroad and
signoff, runs `make test`, `make layout` and `make rules`, then `signoff run`
on every configuration in signoff/ side by side, and prints signoff/pending.
On 8 cores the whole of .ci/run took 85 minutes on a clean clone of commit
98ca2ae, against the 30 minutes it aims at. The rows took 40 minutes and the
planted faults 44 more, most of it in the 200-cycle transistor records of
mod_run and of the model bench at each corner, and in the C_ptat fault, which
runs the model bench again at each corner. Every configuration ended in
SIGNOFF PASS.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). It runs the benches in benches/ at the corners of the
locked limits, holds every figure to its row, and for the drawn cells checks
DRC and LVS and simulates the extracted netlist. Only `SIGNOFF PASS`, its
last line, is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending.

| configuration | kind | what it judges |
| --- | --- | --- |
| signoff/hatsense.toml | models | every row of the IP, with hs_quant and hs_ota extracted |
| signoff/hs_quant.toml | analog | DRC, LVS and quantizer_decision_drawn of the drawn hs_quant, and the merged-well fault |
| signoff/hs_ota.toml | analog | DRC, LVS and ota_phase_margin_drawn of the drawn hs_ota |
| signoff/hs_frontend.toml | analog | current_ratio_error_drawn of hs_frontend, pending until it is drawn |
| signoff/hs_scnet.toml | analog | integrator_phase_margin_drawn of hs_scnet, pending until it is drawn |

## Layout of the repository

| folder | contents |
| --- | --- |
| xschem/ | leaf schematics, one cell a file |
| spice/ | hand-written SPICE of hs_ctrl and of the macro hatsense |
| rtl/ | hs_decim and its self-checking testbench |
| model/ | the real-number model, its testbench, the block fits and the evaluation, with the generated transfer constants |
| flow/ | the OpenROAD flow configuration and constraints of hs_decim |
| layout/ | Magic scripts of hs_quant and hs_ota, the EXTBlock fix-up and the own rule check |
| benches/ | one ngspice deck or script a bench, the whole-macro runner and the bitstream counter |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners and the collector of their tables |
| sweeps/ | the settings comparison and the model's runs, outside CI |
| tests/ | pytest for the project's scripts, the planted faults, test cases |
| doc/ | datasheet, design review table, timing, crossings, model runs, layout notes, pictures, notes on design failures |
