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
transistors to a few hundredths of a count over 200 cycles (extracted
hs_quant and hs_ota, the sign-off run under Results), and carries the
fine and coarse error rows. The datasheet is doc/datasheet.md. Every locked
row is met, and signoff/pending lists the project's own items that are not,
with their reasons. CI prints it.

The trim of hs_frontend is built from groups of one unit device, so its 64
steps are even at every corner (doc/trim.rst). Its mirror chain keeps its
NMOS outputs under cascodes and copies the bias core at the core's own
drain voltage, so the reading moves by about 0.3 C/V of supply at tt
(schematic, the sign-off run under Results).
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
4490c34. hs_quant and hs_ota are simulated as their extracted layouts and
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
| current_ratio_error, % sigma at 1.08 V, -40 C | at most 0.6 | 0.357 | - | - | met, schematic |
| ota_dc_gain, dB | at least 55 | 68.9 | 70.7 | 64.9 | met, hs_ota extracted |
| ota_phase_margin, degrees | at least 55 | 58.5 | 60.4 | 56.2 | met, hs_ota extracted |
| bias_startup, us | at most 20 | 0.114 | 0.271 | 0.141 | met, schematic, and the start-up fault is caught |
| supply_current, uA at 1.2 V, 27 C | at most 40 | 39.64 | - | - | met |
| modulator_count, counts | at most 3 | 0.11 | 0.58 | 0.03 | met, extracted |
| modulator_monotonic, counts | at least 1 | 3 | - | - | met |
| model_agreement, counts over 200 cycles | at most 3 | 0 | 0 | 0 | met, model against transistors |
| model_agreement_corrected (the project's own), counts | at most 0.05 | 0.011 | 0.043 | 0.008 | met, model against transistors |
| fine_error, C after trim, 4096 cycles | at most 2.5 | 0.80 | 1.05 | 0.77 | met, model, and the C_ptat fault is caught |
| fine_error_stretch, C | at most 1.5 | 0.80 | 1.05 | 0.77 | met, model |
| fine_resolution, C rms | at most 0.2 | 0.108 | 0.107 | 0.104 | met, model, noise estimated from .noise |
| coarse_error, C after trim, 512 cycles | at most 5 | 1.78 | 2.26 | 1.78 | met, model |
| coarse_cycles, cycles | at most 512 | 512 | 512 | 512 | met, counted on hs_decim in Icarus |
| logic_bench, failed checks | 0 | 0 | - | - | met, and the late coarse end fault is caught |
| logic_reset, unknown outputs | 0 | 0 | - | - | met |
| logic_setup_slack and logic_hold_slack, ns | at least 0 | 299.0 setup, 0.128 hold | - | - | met, routed, slow and fast Liberty with a 5 % derate |
| logic_derate, % | at least 5 | 5 | - | - | met |
| logic_route, violations | 0 | 0 | - | - | met, router and the kit's DRC deck without its density rules |
| ota_offset (the project's own), mV at 3 sigma | at most 3 | 1.87 | - | - | met, extracted |
| ctrl_selects (the project's own), wrong select values | 0 | 0 | 0 | 0 | met |
| ctrl_steering (the project's own), extra select changes | 0 | 0 | 0 | 0 | met |
| ctrl_plate_order (the project's own), phase ends with a signal-side switch first | 0 | 0 | 0 | 0 | met, margin 1.87, 2.87 and 1.63 ns |
| ctrl_steering_float (the project's own), select changes with C_ptat's right plate floating | 0 | 0 | 0 | 0 | met |
| trim_step_max and trim_step_min (the project's own), % | 2.0 to 3.0 | 2.31 to 2.77 | 2.27 to 2.84 | 2.14 to 2.74 | met, schematic |
| trim_law (the project's own), largest deviation from 1.025^(code - 32), % | at most 1 | 0.54 | 0.49 | 0.75 | met, schematic |
| supply_sensitivity (the project's own), C/V from 1.08 V to 1.32 V | at most 1 | 0.31 | - | - | met, schematic front end and bias through the model's equation |
| quantizer_decision_drawn (signoff/hs_quant.toml) | 0 | 0 | 0 | 0 | met, extracted, with DRC clean, LVS matched and the merged-well fault caught |
| ota_phase_margin_drawn (signoff/hs_ota.toml), degrees | at least 55 | 58.5 | 60.4 | 56.3 | met, extracted, with DRC clean and LVS matched |
| current_ratio_error_drawn (signoff/hs_frontend.toml) | at most 0.6 | 0.357 on the schematic | - | - | pending: hs_frontend is not drawn |
| integrator_phase_margin_drawn (signoff/hs_scnet.toml) | at least 55 | on the schematic only | - | - | pending: hs_scnet is not drawn |

mod_run's 200-cycle records counted 77, 60 and 103 ones at tt, slow_cold and
fast_hot, against 200 times mu = 0.3845, 0.2971 and 0.5151 from the same
runs' VBE and delta-VBE, and the model, fitted at each corner beside the
record and run over the same cycles, counted 77, 60 and 103. The
residue-corrected counts, which resolve about 0.01 count, differ by 0.011,
0.043 and 0.008 counts. At fast_hot, five of the eleven parts of the record
ran a second try because bs moved with clk low in their first
(doc/failures/benches_latch_jump.rst); in the run on commit c3d3bb8, before
that retry, the same record counted 93.

The model bench trims every corner with the datasheet's procedure (the mean
of four fine conversions at 27 C) for 30 noise seeds with the die 0.1 C
above and below 27 C. It chose codes 31 to 33 at tt, 28 to 30 at slow_cold
and 37 to 39 at fast_hot, and fine_error and coarse_error are the worst over
every chosen code, on a 1 C grid for fine and a 0.25 C grid for coarse
conversions. Untrimmed, at code 32, the fine error is 0.54 C at tt, 1.62 C
at slow_cold and 2.24 C at fast_hot. The resolution is the quantization
floor of 0.054 C and the noise of 30 seeded conversions at 27 C, 0.093 C,
0.092 C and 0.089 C. A and B, the trim target and the trim step are
769.26 C, -269.60 C, 26.76 C and -0.191 C a code, from the typical corner's
model (make transfer). hs_decim routes to 319 cells, and the flow estimates
its supply at 3.4 uA at 1.2 V, quoted apart from the macro.

mod_sweep counts 18, 21, 24, 28 and 31 of 60 at -40, 0, 40, 85 and 125 C.
Outside CI, `make crossings` met every row at nine crossed corners
(doc/crossings.rst), `make settings` found the same 30 bits as a reltol
1e-4, 0.5 ns reference (doc/timing.rst), and `make model_checks` kept the
fine error within 1.58 C with OTA offsets of 3 mV, 3-sigma mismatch and the
crossed corners (doc/model_checks.rst). Those three were run on earlier
commits, which each document names, and were not repeated on this design.
`make agreement`, run on commit 6571a03, found the model within 0.025 count
of the transistors' residue-corrected count at a second temperature of each
corner (doc/model_checks.rst).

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

`.ci/run` installs what CI needs (make, rsync, numpy, scipy, pytest,
klayout, matplotlib), checks for ngspice, xschem, magic, iverilog, yosys,
openroad and signoff, runs `make test`, `make layout` and `make rules`, then
`signoff run` on every configuration in signoff/ side by side, and prints
signoff/pending. At its end it prints its wall time and the CPU minutes of
its children. Alone on the machine's 8 cores, on a clean clone of commit
4490c34, it took 90 minutes and 335 CPU-minutes, against the 30 minutes and
200 CPU-minutes it aims at, and hatsense, hs_quant and hs_ota ended in
SIGNOFF PASS and hs_frontend and hs_scnet in SIGNOFF OPEN with only their
pending drawn rows open. The run on commit c3d3bb8, whose model fits still
swept the trim in 64 separate transients, took 61 minutes and 312
CPU-minutes and failed, because a kit latch jumped in mod_run's record at
fast_hot. A run on commit 6571a03 under `taskset -c 0,1`, beside other work
on the remaining six cores, had not finished hatsense's rows after 97
minutes and was stopped after 100, so .ci/run does not fit CI's 120 minutes
on two cores. The rows take most of the wall time, because mod_run's
200-cycle record runs its parts one after another, and the whole-macro
cycles of mod_run, mod_sweep and the fits' forced-decision runs take most of
the CPU time (doc/timing.rst).

`make conversion` runs only mod_run at tt: it prints the cycles done, the
seconds a cycle and the minutes left after each part of 20 cycles, and ends
with the count, mu and the reading in degrees. On a clean clone of commit
6571a03, on six cores of the machine while the two-core run of .ci/run had
the other two, it took 25.0 minutes, netlisting and drawing included, and 34
CPU-minutes; the 204 cycles of its record took about 7.3 s each, and the
model's fit beside them 7.3 minutes. It took 18.6 minutes on commit 1ae16a1,
before the model was fitted beside the record.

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
