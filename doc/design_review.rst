Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives the failing case, its
severity, the fix that went into the design, and the test or run that covers
it with its present result. A second review of the plan added S1 to S3, and
a review of the first landing, made by running CI on a clean clone and by
reading its netlists and mod_run waveforms at tt and fast_hot, added V1 to
V5. Results name the run that made them and say whether they come from the
schematic or the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - R1
     - In the reference latch the winning output is an input PMOS drain pulled
       to VDD, so its p+ drain sits about 0.73 V above the n-well input at
       fast_hot and injects microamperes into vg.
     - high
     - Only the input pair pulls the regenerating nodes up, a long-channel
       NMOS cross-coupled pair pulls down, a skewed inverter restores swing,
       and the threshold comes from its own follower vq.
     - quant_decide forward_bias_mv (row quantizer_forward_bias), mod_run at
       fast_hot. signoff sim of quant_decide on the extracted hs_quant: worst
       forward bias 172 mV at slow_cold, -40 C (limit 400 mV), no wrong
       decision at any corner or common mode, including 0.2 V. mod_run at
       fast_hot in the sign-off run of .ci/run on a clean clone of commit 99383be: count 103 against 200 mu = 102.61, count_error 0.39.
   * - R2
     - The integrator residue carries across the chop flip while every charge
       changes sign, so the two halves' residues add, up to 1.5 counts.
     - medium
     - C_int is swapped end for end in ph1 of the flip cycle, and bs uses chop
       registered on the rising edge, so the decision latched before the swap
       keeps its old sign.
     - mod_run count_error (row modulator_count) in the sign-off run of .ci/run on a clean clone of commit 99383be, with hs_quant
       and hs_ota extracted and the other leaves schematic: 77 at tt
       (count_error 0.20), 60 at slow_cold (0.54), 103 at fast_hot (0.39),
       limit 3.
   * - R3
     - A reset switch that follows rst_int for all of cycle 0 throws away the
       charge of cycle 0's ph2 while its bit is counted.
     - medium
     - hs_ctrl closes the reset switch on rst_int AND ph1 only.
     - mod_run count_error. The logic_bench edge check is not built yet
       (hs_decim). Covered by the same mod_run figure.
   * - R4
     - The OTA's phase margin was sized for the transfer phase only. In ph1
       hold the feedback factor is near 0.9 and in reset it is 1.
     - medium
     - ota_loop breaks the loop in the transfer, hold and reset
       configurations and reports the lowest gain and margin.
     - ota_loop (rows ota_dc_gain, ota_phase_margin), signoff sim at each
       corner on the extracted hs_ota: lowest DC gain 64.9 dB and lowest phase margin 56.2 degrees, both at fast_hot in the reset configuration (58.5 degrees at tt, 60.4 at slow_cold).
   * - R5
     - A start-up bench timed against its own final value passes a stuck bias.
     - high
     - bias_startup starts from an all-zero state and prints start_us only
       when the final current is within 20 % of n VT ln 8 / R for the
       corner's own resistor and n, and the start-up branch carries under 1 %.
     - bias_startup (row bias_startup) and the planted fault that leaves the
       start-up device unconnected. start_us 0.11 to 0.27 us at the three corners with the final current within 5 % of n VT ln 8 / R. The planted fault is run by sign-off at every corner.
   * - R6
     - The first conversion after power-up runs before the bias has started.
     - medium
     - hs_decim waits 64 cycles after rst_n before its first conversion.
     - Not built yet (hs_decim). Listed in signoff/pending.
   * - R7
     - done pulsing only on a changed code would stall a foldback controller
       at a steady temperature.
     - medium
     - done pulses at the end of every conversion.
     - Not built yet (hs_decim). Listed in signoff/pending.
   * - R8
     - A trim of 0.70 to 1.33 clips against the kit's spread of IC and rppd.
     - medium
     - Widened again by S3 to 0.454 to 2.14.
     - Trim sweep of the hs_frontend netlist at tt over all 64 codes, run once
       outside signoff (schematic): 0.452 to 2.136, monotonic, steps of 2.2 %
       to 2.9 %, worst code 0.72 % off its target. make crossings ran every
       block bench at the crossed pairs (hbt wcs with res bcs, hbt bcs with
       res wcs, 1.08 V, -40 C and 125 C, schematic), and signoff marked every
       row met there (doc/crossings.rst). The model's trim search at the
       crossed corners is not built yet.
   * - R9
     - alpha and the error budget were off, alpha is near 7.5.
     - medium
     - C_ptat is 15 units and C_vbe 2, so alpha is 7.5.
     - The model's fine_error_c, not built yet. mod_sweep (row
       modulator_monotonic) in the sign-off run of .ci/run on a clean clone of commit 99383be: 18, 21, 24, 28 and 31 of 60 at
       -40, 0, 40, 85 and 125 C, smallest rise 3 counts.
   * - R10
     - Delay-cell chains for the non-overlap gaps would make every
       whole-circuit run too slow for CI.
     - medium
     - The gaps come from an RC of rppd and cap_cmim with a few gates.
     - The times of the whole-circuit runs, in doc/timing.rst, and the CI
       time in the README. See V3.
   * - S1
     - A range change during a conversion lets the counter end at the new N
       with chop never flipped, so the code reads about 19 C low.
     - high
     - hs_decim samples range at cycle 0 only and holds it until done.
     - Not built yet (hs_decim). The rule and the logic_bench cases (range
       changed before and after N/2) are listed in signoff/pending.
   * - S2
     - The OTA offset leaves a second-order error after chopping that the
       trim removes only at 27 C, about 1.4 C for 8 mV.
     - medium
     - A project row bounds the OTA offset at 3 mV, 3 sigma.
     - ota_offset (row ota_offset, 30 samples at tt): 1.60 mV at 3 sigma (0.57 mV sigma) on the extracted hs_ota in signoff sim, within the bound after the third attempt of doc/failures/hs_ota_offset_row.rst (1.77 mV on the schematic). The
       model run with that offset in both signs is not built yet.
   * - S3
     - Process spread alone uses the whole 0.62 to 1.60 trim, leaving nothing
       for mismatch at the crossed corners.
     - medium
     - Trim steps of 2.5 %, scale 1.025^(code-32) from 0.454 to 2.14.
     - Trim sweep of hs_frontend at tt. As R8. The model's trim at the
       crossed corners with 3-sigma ratio and bias errors is not built yet.
   * - V1
     - The macro's transient stopped on "timestep too small" (mod_run at tt
       after 107 cycles, at fast_hot after 39, mod_sweep at -40 C after 33).
       A step of about 1 ns landed where a slow RC-delayed node crossed a
       logic threshold, Newton went to NaN in the PSP103 models, which have
       no voltage limiting, and ngspice never recovered. The pulse clock
       also lost the breakpoint at the end of some edges.
     - high
     - The clock is a PWL that lists every corner, with a breakpoint grid
       after every edge, second-order gear and a 20 ns step cap. The
       supply ramps from zero in a part of its own, so no operating point of
       the macro is needed. The run goes in parts of 20 cycles, each from the
       node voltages the part before saved, and a part that stops runs again
       on a finer grid with dense breakpoints where it stopped
       (doc/failures/benches_newton_nan.rst).
     - mod_run and mod_sweep reach their end in the sign-off run of .ci/run on a clean clone of commit 99383be: modulator_count
       0.20, 0.54 and 0.39 at tt, slow_cold and fast_hot, modulator_monotonic
       3 at tt. Nine of the 64 parts of those runs and supply stopped in their
       first try, and each ran through in its second.
   * - V2
     - The steering selects glitched on the previous bit: the ph1 window
       opened one RC delay after the edge, before the new decision reached
       b, so QA took eight units for about 4.5 ns (39 such pulses in 200
       cycles at tt).
     - high
     - The ph1 window waits for valid, which rises two gates after the bit
       latch agrees with the decision. The bit latch is set through chop_d,
       so b moves only at a decision, and the ph2 window takes a copy of b
       held since ph2 (doc/failures/hs_ctrl_steering_race.rst). chop enters
       through a latch that opens when ph2 has ended.
     - ctrl_check select_extra_changes (project row ctrl_steering): 12 at tt
       and fast_hot with the old hs_ctrl (signoff sim, schematic), 0 at tt,
       slow_cold and fast_hot in the sign-off run of .ci/run on a clean
       clone of commit 8c10696 (hs_quant extracted), and 0 at all nine
       crossings (make crossings, schematic). ctrl_selects is 0 there too.
   * - V3
     - A cycle of the macro cost about 8.6 s, 90 % of it in device
       evaluation, so CI could not reach 30 minutes with every run complete.
     - medium
     - PWL lists no longer than a part of 20 cycles, a 1 ns grid in the
       first try of each part, and mod_sweep's five temperatures side by
       side as one command bench, one ngspice thread each.
     - Not met. make conversion on a clean clone of commit 1ae16a1, alone on
       the machine, took 5.2 s of CPU time a cycle (529 points a cycle, one
       part retried) with hs_quant and hs_ota extracted. Three attempts are
       recorded in doc/timing.rst. .ci/run took 33 minutes on a clean clone
       of commit 8c10696 with every run complete. make settings found the same 30 bits
       as a reltol 1e-4, 0.5 ns reference, vbe within 3.3 uV and vint within
       0.35 mV of a 181 mV swing (schematic). Listed in signoff/pending.
   * - V4
     - make conversion took about 27 minutes and stopped on "timestep too
       small".
     - medium
     - As V1 and V3.
     - Not met. make conversion now reaches its end at tt (count 77,
       count_error 0.20), but took 18.6 minutes on a clean clone of commit
       1ae16a1, netlisting and drawing included, against 10. Listed in
       signoff/pending.
   * - V5
     - The leaf schematics were device lists on a grid with every pin on a
       label, so the input pair, tail and latch of hs_quant could not be told
       apart.
     - low
     - hs_quant and hs_ota are redrawn with wires, placed by function, with
       the reason for each size beside the device.
     - doc/hs_quant_schematic.png and doc/hs_ota_schematic.png, made by
       make figures from the committed schematics.
