Crossing corners
================

The three corners of the sign-off move every device in the same direction:
slow MOS with slow passives and bipolars at -40 C, fast ones at 125 C. The
supply and temperature range of the specification also allows crossed
cases, which the sign-off never simulates. Each block's shortest bench is
therefore run once at nine crossings, outside CI:

- fast MOS and hot at the low supply, with typical passives;
- slow MOS against fast resistors, capacitors and bipolars, and fast MOS
  against slow ones, each at 1.08 V and at -40 C and 125 C;
- the crossed bipolar and resistor pairs of the design review's R8 (hbt
  wcs with res bcs, hbt bcs with res wcs), with typical MOS and capacitors,
  at 1.08 V, -40 C and 125 C.

Every crossing sits at 1.08 V and at -40 C or 125 C, so each row is held at
the supply and temperatures that it names.

Running the crossings
---------------------

crossings/crossings.toml holds the nine corners and the five block benches
(bias_startup, frontend_ratio, ota_loop, quant_decide, ctrl_check) with
nominal devices. It also repeats every row of the specification, locked or
the project's own, that these benches measure at nominal devices:
quantizer_decision, quantizer_forward_bias, quantizer_decision_low_cm
(stretch), ota_dc_gain, ota_phase_margin, bias_startup, ctrl_selects and
ctrl_steering. The copies keep the figure, limit and unit of the original
row but no supply or temperature condition, because each crossing sets its
own. The mismatch rows (quantizer_offset, current_ratio_error, ota_offset)
are not run at the crossings. The file lies outside signoff/, so CI never
runs it. To run every bench at every crossing, type::

    make crossings

The target netlists the schematics, runs the 45 pairs with ``signoff sim``,
two at a time, each in its own folder build/crossings/BENCH.CORNER, and then
calls crossings/collect.py. signoff judges each row in each run and writes
spec/table.md into the run's folder. The script judges nothing itself. It
copies the value, limit and status of every row from those tables, takes
the other figures from the ``name = value`` lines that each deck echoes into
its ngspice log, and rewrites doc/crossings_figures.rst. It exits non-zero
when a run exits non-zero or leaves no table or no figures, and when a row's
status is anything but met. Note that a stretch row that signoff marks
missed also fails the target, although it gates nothing in signoff itself.
On 8 cores shared with other simulations the whole target took 14 minutes.

To repeat one run while you mend a block, type for example::

    signoff sim crossings/crossings.toml ota_loop --corner ss_bcs_cold --out build/x

Results
-------

The figures below come from the schematics with nominal devices, in the run
of ``make crossings`` on commit 5e7f2f5. After the table of corners, the
table of rows gives each row at each corner exactly as signoff wrote it in
the run's spec/table.md. The table of runs gives each exit code, and the
tables after it give every figure that each bench echoed.

Of the 45 runs, 44 gave figures, and signoff marks every row met at every
corner where a figure exists. The smallest margins are the OTA phase margin
of 57.2 degrees at ss_bcs_hot (reset configuration), the quantizer forward
bias of 169 mV at ss_bcs_cold, and the 0.274 V left across the front end's
unit current source at hbtw_resb_cold. The crossed R8 pairs move the bias
core current from 0.70 uA (hbtb_resw_cold) to 1.50 uA (hbtw_resb_hot) and
the front end's unit current from 0.66 uA to 1.35 uA between the same two
corners. No block stops working there.

hs_ctrl now runs through at every crossing, ff_low_hot included, where the
earlier version stopped on "timestep too small" at 11.013 us. ctrl_check
finds no wrong select value and no overlap (ctrl_selects) and no extra
change of sel_a or sel_b in any half cycle (ctrl_steering) at all nine
corners. The shortest phase gap is 3.95 ns (ph2 to ph1 at ff_wcs_cold),
and the last change of bs comes 14.2 ns (ff_low_hot) to 19.0 ns
(ss_bcs_cold) after the rising clock edge.

One run stops without figures:

ota_loop at ss_bcs_cold
    The operating point diverges to NaN through gmin and source stepping,
    and the transient operating point then stops on "timestep too small"
    (exit 1, ota_dc_gain and ota_phase_margin not measured). It still stops
    because ota_loop has no shunt resistance on its nodes yet. The failure
    follows slow MOS with fast resistors when cold. Single runs of the same
    bench outside the target (schematic), made on commit a23c8f4, gave the
    figures below. ota_loop and the five leaf schematics are the same at
    5e7f2f5. The first two are ``signoff sim crossings/crossings.toml
    ota_loop --corner ss_bcs_cold --at temp=T``. The next three ran the
    bench at a corner added to a scratch copy of the configuration, and the
    last three ran a scratch copy of the bench with one option added.

    .. list-table::
       :header-rows: 1

       * - Corner of the run
         - Result
       * - ss_bcs_cold at -39 C
         - dc_gain_db 68.37, phase_margin_deg 57.36
       * - ss_bcs_cold at -41 C
         - stops the same way
       * - ss, res bcs, cap bcs, hbt wcs, 1.08 V, -40 C
         - stops the same way
       * - ss, res bcs, cap wcs, hbt bcs, 1.08 V, -40 C
         - stops the same way
       * - ss, res wcs, cap wcs, hbt bcs, 1.08 V, -40 C
         - dc_gain_db 69.16, phase_margin_deg 62.99
       * - ss_bcs_cold, scratch copy of ota_loop with rshunt 1e12
         - dc_gain_db 68.41, phase_margin_deg 57.37
       * - ss_bcs_hot, the same copy
         - dc_gain_db 60.74, phase_margin_deg 57.16
       * - hbtw_resb_cold, the same copy
         - dc_gain_db 68.89, phase_margin_deg 59.28

    The stop is numerical. A 1 TOhm shunt on every node, which ctrl_check
    already carries, lets the operating point converge at ss_bcs_cold, and
    at the other two corners it moves the figures by under 0.01 dB and
    0.01 degrees. Without the shunt removing the nodesets or raising gmin to
    1e-11 did not help. The case stays listed until ota_loop itself gives
    figures at ss_bcs_cold.

.. include:: crossings_figures.rst
