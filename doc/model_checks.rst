Model runs outside CI
=====================

`make model_checks` runs the real-number model with errors that the sign-off
corners do not contain. Each run fits the model's parameters from block
simulations at its corner (hs_ota and hs_quant extracted, the other leaves
schematic), then trims it at 27 C with the datasheet's procedure and sweeps
it from -40 C to 125 C, as the model bench does. The configuration is
sweeps/model.toml, and the table below is written by `model/checks.py
collect` from the runs. The runs below were made with the earlier procedure
(one trim conversion, a 5 C grid) on the circuits of commit 98ca2ae, and
have not been repeated with the present trim procedure, front end and
hs_ctrl.

The variants runs move one parameter of the fitted file at a time:

.. list-table::
   :header-rows: 1

   * - Variant
     - Change
     - Source of the size
   * - ota_offset_plus, ota_offset_minus
     - OTA offset +3 mV and -3 mV
     - the bound of the project's ota_offset row
   * - ratio_plus, ratio_minus
     - 1:p current ratio +-1.11 %, which moves VBE at p units by n VT ln(1 +- 0.0111)
     - 3 sigma of the current_ratio_error row, 0.370 % sigma in 30 samples
   * - alpha_plus, alpha_minus
     - C_ptat +-0.39 %
     - 3 sigma of the architecture's matching budget for alpha, 0.13 %. No
       mismatch run of the capacitors was made.

The trim runs add the ratio error and a bias error together, in the four
combinations of sign, at the crossed bipolar and resistor corners at 1.08 V
(hbtw_resb is hbt wcs with res bcs, hbtb_resw is hbt bcs with res wcs) and at
slow_cold and fast_hot. The bias error is +-28 % of the unit current, which
moves both VBE by n VT ln(1 +- 0.28). It is 3 sigma of unit_ua in 30
fixed-seed samples of frontend_ratio at tt, 1.08 V, -40 C (signoff sim,
schematic), where the beta multiplier's own mismatch dominates.

Results
-------

Every run trimmed without clipping, and the largest fine error after trim is
1.58 C (hbtb_resw with the ratio and the bias both at -3 sigma), within the
specification's 2.5 C. The bias error uses most of the trim range: hbtb_resw
with the ratio at +3 sigma and the bias at -3 sigma needs code 63, the last
code, and a part only a little further off would clip. The coarse error is
1.60 C in every run but one (2.09 C), because a coarse count is 1.5 C. Figures are from
the model, in one run of `make model_checks` on the circuits and model of
commit 98ca2ae.

.. include:: model_checks_figures.rst

Agreement at a second temperature
---------------------------------

mod_run compares the model with the transistors over its 200-cycle record at
the corner's own temperature. `make agreement` runs the same bench at a
second temperature of each corner (sweeps/agreement.toml): tt at -40 C
(tt_cold) and at 125 C (tt_hot), slow_cold's process and supply at 27 C
(slow_27) and fast_hot's at 27 C (fast_27). Each run fits the model at its
own corner, forced-decision run included, so the comparison covers the
temperature range of the fitted terms as well as the record.

The four runs below were made with the four ``signoff sim`` commands of
``make agreement`` run side by side, on six cores, on commit 6571a03 (hs_ota
and hs_quant extracted, the other leaves schematic). The model agrees with
the transistors to within 0.025 count of the residue-corrected count at
every corner, against the 0.05 count that the project's row
model_agreement_corrected asks of mod_run at the corners of the sign-off,
and the plain counts are equal. The sign-off run of ``.ci/run`` on commit
4490c34, whose circuits, benches and model are the same, gave 0.011, 0.043
and 0.008 counts at tt, slow_cold and fast_hot. The reading is the
residue-corrected count through the datasheet's A and B, before trim.

.. include:: agreement_figures.rst

Self-heating
------------

QA is netlisted with selft=0, because the kit's HBT self-heating stalls the
whole-circuit transient at zero current. The real-number model puts the
heating back: QA's junction runs at Tj = T + rth P(T), where rth is the
npn13G2 card's thermal resistance at selft=1 (11352 K/W at Nx=1) and P is
QA's power fitted from the block runs. The card's thermal time constant
(rth times cth) is about 5 ns at Nx=1, far below the 1 us clock, so the
junction follows every step of the current and the DC points below hold in
each cycle.

`make selfheating` checks the model's term against the kit's own
electrothermal model at tt, slow_cold and fast_hot. The configuration is
sweeps/selfheating.toml, run with `signoff sim` one corner after another.
Each run contains:

- operating points of hs_bias and hs_frontend (schematic) at trim code 32,
  with QA at one unit and at p units, once as netlisted and once from a
  copy of the netlist with selft=1 on XQA alone. The change of delta VBE is
  the simulated shift.
- a fit of the model's parameters at the same corner (hs_ota and hs_quant
  extracted, the integrator's measured terms left at zero, because they do
  not bear on QA), whose VBE_1 and delta VBE are evaluated with the file's
  rth and with rth = 0 by the model's own operating-point equations. The
  change is the model's shift.

Both shifts are turned into a change of the reading with the datasheet's A
(767.9 C per unit of mu, from the typical corner) and alpha = C_ptat/C_vbe
of the parameter file (7.5), through mu = alpha dVBE / (VBE + alpha dVBE).
If selft=1 does not converge, the run retries with gear integration and
reltol 1e-4, then with a .nodeset of vbe from the selft=0 point, then with
gmin stepping, and fails if all of these fail. A failed corner stays in the
table as failed, and `make selfheating` exits non-zero.

Self-heating raises Tj, which lowers VBE. At p units QA dissipates about
eight times the power of one unit and heats about eight times as much, so
VBE at p units falls further than VBE_1. Delta VBE therefore falls, and the
reading falls with it.

Results
~~~~~~~

The selft=1 points converged at all three corners on the first attempt.
Self-heating lowers delta VBE by 46 uV (slow_cold) to 99 uV (fast_hot),
which reads 0.17 C to 0.25 C low. The model's term agrees with the
simulated shift within 8.0 uV, which is 0.020 C of reading or under 10 %
of the shift, at every corner. The model's shift is always the smaller one. The junction rises agree
within 2.2 %, so the gap lies in VBE's slope: the model's VBE curves are
fitted against the ambient temperature, at which hs_bias also raises the
unit current, whereas self-heating heats QA alone at an unchanged current.
At tt, VBE_1 falls 1.41 mV/K when QA alone is heated and 1.33 mV/K along
the model's curve. The remaining error of at most 0.020 C is small against the
specification's 2.5 C, so the model's term is kept as it is.

Simulated figures are from the schematic, and model figures are from the
model's operating-point equations with the fitted parameters, in one run of
`make selfheating` on the circuits and model of commit 63fac73. The
self-heating was not run on extracted layout, and the whole modulator was
not run with selft=1.

.. include:: selfheating_figures.rst
