Model runs outside CI
=====================

`make model_checks` runs the real-number model with errors that the sign-off
corners do not contain. Each run fits the model's parameters from block
simulations at its corner (hs_ota and hs_quant extracted, the other leaves
schematic), then trims it at 27 C with the datasheet's procedure and sweeps
it from -40 C to 125 C in steps of 5 C, as the model bench does. The
configuration is sweeps/model.toml, and the table below is written by
`model/checks.py collect` from the runs.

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
