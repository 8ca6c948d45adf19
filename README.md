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
are simulated as extracted netlists in every row of the macro. The
decimation logic (hs_decim), the real-number model and the datasheet are not
built yet. signoff/pending lists every row and part that is not met or not
built, with its reason, and CI prints it.

Whole-circuit transients on this kit stop now and then on "timestep too
small" when Newton diverges in a MOS model that has no voltage limiting. The
whole-circuit benches therefore run the macro in parts of 20 cycles, each
from the node voltages that the part before saved, and run a part that stops
again on a finer time grid (benches/macro.py, and the note on whole-circuit
transients in doc/failures/).

## Results

Figures from the sign-off runs of `.ci/run` on clean clones of commits 99383be
and 8c10696, which gave the same figures (the circuits have not changed
since). hs_quant and hs_ota are simulated as
their extracted layouts and the other leaves as schematics, so signoff marks
the rows "met on the schematic". Mismatch rows use 30 fixed-seed samples at
tt. A dash means the corner is not one of the row's.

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
| ota_offset (the project's own), mV at 3 sigma | at most 3 | 1.60 | - | - | met, extracted (the negative side is -1.84) |
| ctrl_selects (the project's own), wrong select values | 0 | 0 | 0 | 0 | met |
| ctrl_steering (the project's own), extra select changes | 0 | 0 | 0 | 0 | met |
| quantizer_decision_drawn (signoff/hs_quant.toml) | 0 | 0 | 0 | 0 | met, extracted, with DRC clean, LVS matched and the merged-well fault caught |
| ota_phase_margin_drawn (signoff/hs_ota.toml), degrees | at least 55 | 58.5 | 60.4 | 56.3 | met, extracted, with DRC clean and LVS matched |
| model, fine, coarse and logic rows | | | | | pending: not built yet |

The 200-cycle mod_run counts 77 ones at tt, 60 at slow_cold and 103 at
fast_hot, against 200 times mu = 0.3840, 0.2973 and 0.5131 from the same
runs' VBE (665.2, 753.0 and 531.6 mV) and delta-VBE (55.29, 42.47 and
74.69 mV). mod_sweep counts 18, 21, 24, 28 and 31 of 60 at -40, 0, 40, 85 and
125 C. Outside CI, `make crossings` met every row at nine crossed corners
(doc/crossings.rst), and `make settings` found the same 30 bits as a
reltol 1e-4, 0.5 ns reference (doc/timing.rst).

## Commands

On a fresh machine with the tools of this project's image, run from the top
of the checkout:

| command | what it does |
| --- | --- |
| `make conversion` | netlists and draws the cells and runs one 200-cycle conversion at typical, printing the count and mu (18.6 minutes on a clean clone, alone on the machine) |
| `make test` | netlists the schematics, draws the layouts and runs the project's tests (pytest) |
| `make layout` | draws hs_quant and hs_ota into build/layout/ |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn cells (doc/layout_rules.rst) |
| `make signoff` | runs the whole sign-off of signoff/hatsense.toml |
| `make crossings` | runs each block bench at nine crossing corners outside CI (doc/crossings.rst) |
| `make settings` | compares the first 30 cycles at tt with a tight-tolerance reference (doc/timing.rst) |
| `make figures` | redraws the schematic and layout pictures in doc/ |

`.ci/run` installs what CI needs (make, rsync, numpy, scipy, pytest, klayout),
runs `make test`, `make layout` and `make rules`, then `signoff run` on every
configuration in signoff/ side by side, and prints signoff/pending. On 8 cores the whole of .ci/run took 33 minutes on a clean
clone of commit 8c10696, most of it in the three mod_run corners, which share
the cores with the other benches.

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

## Layout of the repository

| folder | contents |
| --- | --- |
| xschem/ | leaf schematics, one cell a file |
| spice/ | hand-written SPICE of hs_ctrl and of the macro hatsense |
| layout/ | Magic scripts of hs_quant and hs_ota, the EXTBlock fix-up and the own rule check |
| benches/ | one ngspice deck or script a bench, the whole-macro runner and the bitstream counter |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners and the collector of their tables |
| sweeps/ | the settings comparison, outside CI |
| tests/ | pytest for the project's scripts, the planted faults, test cases |
| doc/ | design review table, timing, crossings, layout notes, pictures, notes on design failures |
