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

The five analog leaves and hs_ctrl are built as first-cut schematics, and the
whole macro converts at transistor level in ngspice (200 cycles at slow_cold
in the sign-off run). The decimation logic
(hs_decim), the real-number model, the layout of hs_quant and hs_ota and the
datasheet are not built yet. signoff/pending lists every row and part that is
not met or not built, with its reason, and CI prints it.

Whole-circuit transients of the macro are fragile in ngspice on this kit.
They stop now and then with "timestep too small" in the npn13G2 model a few
nanoseconds after a clock edge, so a 200-cycle record does not always reach
its end. The notes in doc/failures/ record each cause found so far and its
fix. A run that stops gives no figure, and its row stays in signoff/pending.

## Results

Figures from the sign-off run `signoff run signoff/hatsense.toml` of this
commit, all on schematics (no layout is drawn yet). Mismatch rows use 30
fixed-seed samples at tt. A dash means the corner is not one of the row's.

| row | limit | tt | slow_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- |
| quantizer_decision, wrong decisions at 1.08 V, -40 and 125 C | 0 | 0 | 0 | 0 | met |
| quantizer_forward_bias, mV | at most 400 | 127 | 161 | 91 | met |
| quantizer_decision_low_cm (stretch), wrong decisions at 0.2 V | 0 | 0 | 0 | 0 | met |
| quantizer_offset, mV sigma | at most 20 | 6.86 | - | - | met |
| current_ratio_error, % sigma at 1.08 V, -40 C | at most 0.6 | 0.370 | - | - | met |
| ota_dc_gain, dB | at least 55 | 67.4 | 69.2 | 63.4 | met |
| ota_phase_margin, degrees | at least 55 | 60.6 | 63.0 | 58.1 | met |
| bias_startup, us | at most 20 | 0.114 | 0.271 | 0.141 | met, and the start-up fault is caught |
| supply_current, uA at 1.2 V, 27 C | at most 40 | 37.5 | - | - | met |
| modulator_count, counts | at most 3 | no figure | 0.43 | no figure | pending: tt and fast_hot stop on "timestep too small" |
| modulator_monotonic, counts | at least 1 | no figure | - | - | pending: mod_sweep stops on "timestep too small" |
| ota_offset (the project's own), mV at 3 sigma | at most 3 | 3.16 | - | - | pending |
| ctrl_selects (the project's own), wrong select values | 0 | 0 | 0 | 0 | met |
| model, fine, coarse and logic rows | | | | | pending: not built yet |

At slow_cold the 200-cycle mod_run counts 59 ones against 200 times
mu = 0.2971 from the same run's VBE (753.0 mV) and delta-VBE (42.44 mV).

## Commands

On a fresh machine with the tools of this project's image, run from the top
of the checkout:

| command | what it does |
| --- | --- |
| `make conversion` | netlists the schematics and runs one 200-cycle conversion at typical, printing the count and mu |
| `make test` | netlists the schematics and runs the project's tests (pytest) |
| `make signoff` | runs the whole sign-off of signoff/hatsense.toml |

`.ci/run` installs what CI needs (make, rsync, numpy, scipy, pytest), runs
`make test`, then `signoff run` on every configuration in signoff/, and prints
signoff/pending. On 8 cores the whole of .ci/run took 28 minutes, most of it in the three
mod_run corners, which share the cores with the other benches.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). It runs the benches in benches/ at the corners of
signoff/hatsense.limits.toml, an unchanged copy of the locked limits, and
holds every figure to its row. Only `SIGNOFF PASS`, its last line, is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

## Layout of the repository

| folder | contents |
| --- | --- |
| xschem/ | leaf schematics, one cell a file |
| spice/ | hand-written SPICE of hs_ctrl and of the macro hatsense |
| benches/ | one ngspice deck a bench, the bench drivers and the bitstream counter |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest for the project's scripts, the planted faults, test cases |
| doc/ | design review table, timing runs, notes on design failures |
