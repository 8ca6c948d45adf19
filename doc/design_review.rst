Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives the failing case, its
severity, the fix that went into the design, and the test or run that covers
it with its present result. A second review of the plan added S1 to S3, a
review of the model's plan added M1 to M5, and
a review of the first landing, made by running CI on a clean clone and by
reading its netlists and mod_run waveforms at tt and fast_hot, added V1 to
V5. A review of the signed-off landing, made by running .ci/run on a clean
clone and by reading the netlists, the model and its runs, added T1 to T7.
Results name the run that made them and say whether they come from the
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
     - logic_bench checks that rst_int first rises at exactly the 65th rising
       edge after rst_n is released, with conv high and with conv low at
       first: 0 failures (logic_bench row, sign-off run of .ci/run on a clean clone of commit 98ca2ae). No power-up run of the
       macro together with hs_decim was made. Every mod_run record starts
       from a supply ramp with only four cycles before its conversion, and
       its count agrees with 200 mu within 0.54 at every corner.
   * - R7
     - done pulsing only on a changed code would stall a foldback controller
       at a steady temperature.
     - medium
     - done pulses at the end of every conversion.
     - logic_bench runs two back-to-back coarse conversions with the same
       code and checks done exactly 512 cycles apart: 0 failures
       (sign-off run of .ci/run on a clean clone of commit 98ca2ae).
   * - R8
     - A trim of 0.70 to 1.33 clips against the kit's spread of IC and rppd.
     - medium
     - Widened again by S3 to 0.454 to 2.14.
     - Trim sweep of the hs_frontend netlist at tt over all 64 codes, run once
       outside signoff (schematic): 0.452 to 2.136, monotonic, steps of 2.2 %
       to 2.9 %, worst code 0.72 % off its target. make crossings ran every
       block bench at the crossed pairs (hbt wcs with res bcs, hbt bcs with
       res wcs, 1.08 V, -40 C and 125 C, schematic), and signoff marked every
       row met there (doc/crossings.rst). make model_checks (model, block
       fits at each corner, hs_ota and hs_quant extracted) trimmed the crossed
       pairs at 1.08 V to codes 21 (hbt wcs with res bcs) and 45 (hbt bcs with
       res wcs), and with 3-sigma ratio and bias errors to codes 6 to 63.
       The trim never clipped, but hbt bcs with res wcs, ratio +3 sigma and
       bias -3 sigma needs code 63, the last one. Largest fine error after
       trim 1.58 C (doc/model_checks.rst).
   * - R9
     - alpha and the error budget were off, alpha is near 7.5.
     - medium
     - C_ptat is 15 units and C_vbe 2, so alpha is 7.5.
     - The model's fine_error_c (row fine_error): 0.83 C, 0.54 C and 0.65 C at tt, slow_cold
       and fast_hot (sign-off run of .ci/run on a clean clone of commit 98ca2ae). With the 1:p ratio at +-3 sigma (0.37 % sigma)
       and alpha at +-3 sigma (0.13 % sigma, the budget of the architecture,
       not a simulated figure) make model_checks gave at most 1.40 C
       (doc/model_checks.rst). mod_sweep (row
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
     - logic_bench changes range before and after N/2 of a conversion and
       checks the length and code scaling of that conversion and of the next:
       0 failures (sign-off run of .ci/run on a clean clone of commit 98ca2ae).
   * - S2
     - The OTA offset leaves a second-order error after chopping that the
       trim removes only at 27 C, about 1.4 C for 8 mV.
     - medium
     - A project row bounds the OTA offset at 3 mV, 3 sigma.
     - ota_offset (row ota_offset, 30 samples at tt): 1.60 mV at 3 sigma (0.57 mV sigma) on the extracted hs_ota in signoff sim, within the bound after the third attempt of doc/failures/hs_ota_offset_row.rst (1.77 mV on the schematic).
       make model_checks ran the model with the OTA offset at +3 mV and
       -3 mV: fine error after trim 1.02 C at tt and 0.46 C at slow_cold in
       both signs, 0.46 C and 0.65 C at fast_hot (doc/model_checks.rst).
   * - S3
     - Process spread alone uses the whole 0.62 to 1.60 trim, leaving nothing
       for mismatch at the crossed corners.
     - medium
     - Trim steps of 2.5 %, scale 1.025^(code-32) from 0.454 to 2.14.
     - Trim sweep of hs_frontend at tt. The model's trim at the crossed
       corners with 3-sigma ratio and bias errors is in R8. The bias error is
       the 9.33 % sigma of the unit current in 30 fixed-seed samples of
       frontend_ratio at tt, 1.08 V, -40 C (signoff sim, schematic), which is
       far above the architecture's estimate and uses most of the range.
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
   * - M1
     - The trim step was a third too small, so a slow part was overcorrected.
     - high
     - The step is measured on the typical corner's model from the 27 C
       readings at codes 32 and 33, and the datasheet gives it.
     - make transfer: -0.187 C a code (model). The model bench trims each
       corner with it. make model_checks trimmed parts up to 5.8 C
       off at 27 C (codes 6 to 63) to a fine error of at most 1.58 C.
   * - M2
     - Trimming to exactly 27.0 C undoes the straight-line fit.
     - medium
     - The trim target is the typical part's reading at 27 C, 26.76 C
       (code 1578 of the present transfer constants), printed in the
       datasheet.
     - Rechecked with the present procedure (the mean of four fine
       conversions, 30 noise seeds, die 0.1 C above and below 27 C): not
       met. At tt the procedure chose codes 31 to 33, which leave 0.80 C of
       fine error against 0.54 C at the untrimmed code 32 (model bench at tt
       in the sign-off run of .ci/run on a clean clone of commit 4490c34).
       Both are within the 2.5 C of the specification. The die error of
       0.1 C alone moves the reading by half a code. Listed in
       signoff/pending.
   * - M3
     - The 3-count agreement cannot vouch for a model that must be right to
       a fraction of a degree, and the plan left out the attenuation of each
       charge by the OTA's finite gain.
     - medium
     - The model keeps the attenuation h_s and uses only the transferring
       capacitor in the leak. The model bench prints the residue-corrected
       agreement beside the locked one.
     - agreement_counts 0, 0 and 1 and agreement_corrected_counts 0.19, 0.44 and 0.25 at
       tt, slow_cold and fast_hot (sign-off run of .ci/run on a clean clone of commit 98ca2ae). The residue-corrected difference
       is the model's own error over 200 cycles.
   * - M4
     - CI fits 30 minutes only at about 3 s a cycle.
     - medium
     - As V3.
     - Not met. See V3 and V4. .ci/run took 85 minutes on a clean clone of
       commit 98ca2ae with every run complete, 44 of them in the planted
       faults. Listed in signoff/pending.
   * - M5
     - The resolution figure would print 0 for most temperatures, whatever
       the noise.
     - low
     - resolution_c = sqrt(q^2 + sigma^2), both printed.
     - q 0.054 C and sigma 0.094 C, 0.092 C and 0.088 C at tt, slow_cold and fast_hot
       (sign-off run of .ci/run on a clean clone of commit 98ca2ae). test_judge_noise_doubled (tests/test_evaluate.py) doubles
       noise_sigma and sees sigma grow about two times.
   * - V5
     - The leaf schematics were device lists on a grid with every pin on a
       label, so the input pair, tail and latch of hs_quant could not be told
       apart.
     - low
     - hs_quant and hs_ota are redrawn with wires, placed by function, with
       the reason for each size beside the device.
     - doc/hs_quant_schematic.png and doc/hs_ota_schematic.png, made by
       make figures from the committed schematics.
   * - T1
     - The model's own residue-corrected difference from the transistors
       over 200 cycles was 0.19, 0.44 and 0.25 count, as large as the fine
       errors it signs. Its record added self-heating that the transistors
       did not have, and its leak carried C_par.
     - high
     - Both sides run without self-heating in mod_run's record, the leak is
       1 - C_s/(C_int A_0), and a 44-cycle run of the macro with forced
       decisions measures what each transfer adds by bit, chop state and bit
       before, and what the reset and the C_int swap leave (model/steps.py,
       doc/failures/model_integrator_terms.rst). delta-VBE is fitted on its
       own (residual 3.6 uV at tt).
     - Project row model_agreement_corrected (mod_run, at most 0.05 count at
       every corner): 0.011, 0.043 and 0.008 counts at tt, slow_cold and
       fast_hot (model against the extracted transistors, sign-off run of
       .ci/run on commit 4490c34); met. The run on commit c3d3bb8 missed it
       at fast_hot by 10 counts, where a kit latch jumped to its other state
       in the transistor record; mod_run now runs such a part again
       (doc/failures/benches_latch_jump.rst). At a second temperature of
       each corner, make agreement gave 0.001 to 0.025 counts
       (doc/model_checks.rst).
   * - T2
     - The trim weights were devices of unlike W and L, so the steps ran
       from 1.22 % to 4.47 % at slow_cold against one step in the datasheet.
     - high
     - The trim is rebuilt from groups of one unit device with the same
       switch in each group, so every weight is a ratio of unit counts
       (doc/trim.rst).
     - Project rows trim_step_max, trim_step_min and trim_law (trim_steps at
       every corner): steps of 2.31 % to 2.77 % at tt, 2.27 % to 2.84 % at
       slow_cold and 2.14 % to 2.74 % at fast_hot, largest deviation from
       the law 0.54 %, 0.49 % and 0.75 % (schematic, sign-off run of .ci/run
       on commit 4490c34); met. Outside CI, all 30 mismatch samples at
       slow_cold are monotonic, but 21 of them have a step above 3.0 %
       (doc/trim.rst).
   * - T3
     - One noisy conversion decided the trim, so the fine error of a corner
       was one draw of the trim code.
     - medium
     - The trim reads the mean of four fine conversions. The model bench
       runs the whole procedure for 30 noise seeds with the die 0.1 C above
       and below 27 C and reports the worst fine error over every code
       chosen. The datasheet states the 0.1 C.
     - model bench, fine_error_c and the codes chosen: 0.80 C at tt (codes
       31 to 33), 1.05 C at slow_cold (28 to 30) and 0.77 C at fast_hot (37
       to 39), model, sign-off run of .ci/run on commit 4490c34; met against
       2.5 C. At tt the trimmed part is worse than the untrimmed one (0.54
       C), which signoff/pending keeps as trim_m2_typical.
   * - T4
     - coarse_error on a 5 C grid could only take a few values, since 5 C is
       3.33 coarse steps.
     - medium
     - coarse_error_c is swept on a 0.25 C grid, fine_error_c on a 1 C grid.
     - model bench coarse_error_c: 1.78 C, 2.26 C and 1.78 C at tt,
       slow_cold and fast_hot (model, 0.25 C grid, same run); met against 5
       C.
   * - T5
     - The signal-side switch of C_vbe opened before the OTA-side switches,
       so its channel charge depended on VBE.
     - medium
     - hs_ctrl runs ph1 and ph2 from a delayed clock and drives the right
       plate switches from early copies that end at the clk edge, so they
       open 1.6 ns or more before the left plate switches
       (doc/failures/hs_ctrl_plate_order.rst).
     - Project rows ctrl_plate_order and ctrl_steering_float (ctrl_check, at
       most 0 at every corner): 0 at every corner, with the OTA-side
       switches open 1.87 ns, 2.87 ns and 1.63 ns first at tt, slow_cold and
       fast_hot (same run); met.
   * - T6
     - Two 200-cycle records a corner and a fault that reran one made CI
       take 64 to 85 minutes, about 160 minutes on two cores.
     - medium
     - One record a corner in mod_run, which also fits and runs the model.
       The model bench keeps the fit, trim, sweeps and resolution. Long
       benches get time-outs of three times their run. .ci/run prints its
       wall time and the CPU time of its children. The fits sweep the trim
       in eight transients of adjacent codes.
     - .ci/run on a clean clone of commit 4490c34, alone on 8 cores: 90
       minutes and 335 CPU-minutes against 30 and 200; missed, and ci_time
       stays in signoff/pending with its figures (doc/timing.rst). A run on
       commit 6571a03 under ``taskset -c 0,1``, beside other work on the
       remaining six cores, had not finished hatsense's rows after 97
       minutes and was stopped after 100, so .ci/run does not fit CI's 120
       minutes on two cores.
   * - T7
     - The reading moved 0.9 C across the supply range (-3.75 C/V at tt),
       which no row showed because every corner trims and runs at its own
       supply.
     - medium
     - Measured apart, hs_bias gave 0.094 C/V and the trim mirror chain of
       hs_frontend the rest. The rebuilt chain keeps every NMOS output under
       a cascode (doc/failures/hs_frontend_supply_rejection.rst).
     - Project row supply_sensitivity (at most 1 C/V at tt): 0.31 C/V
       (schematic front end and bias, same run); met. The runs of
       doc/trim.rst gave 0.11 C/V at slow_cold and 0.93 C/V at fast_hot.
