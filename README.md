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
whole macro converts at transistor level in ngspice. The decimation logic
(hs_decim), the real-number model, the layout of hs_quant and hs_ota and the
datasheet are not built yet. signoff/pending lists every row and part that is
not met or not built, with its reason, and CI prints it.

Whole-circuit transients of the macro are fragile in ngspice on this kit.
They stop now and then with "timestep too small" in the npn13G2 model a few
nanoseconds after a clock edge, so a 200-cycle record does not always reach
its end. The notes in doc/failures/ record each cause found so far and its
fix. A run that stops gives no figure, and its row stays in signoff/pending.

## Results

RESULTS_TABLE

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
signoff/pending. CI_TIME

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
