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
of ``make crossings`` on commit 99383be, with the third OTA design and the
hs_ctrl whose chop_d latch waits for the quantizer's reset. After the table
of corners, the table of rows gives each row at each corner exactly as
signoff wrote it in the run's spec/table.md. The table of runs gives each
exit code, and the tables after it give every figure that each bench echoed.

All 45 runs gave figures, and signoff marks every row met at every corner.
The smallest margins are the OTA phase margin of 58.5 degrees and DC gain of
61.9 dB at ss_bcs_hot (reset configuration), the quantizer forward bias of
168 mV at ss_bcs_cold, and the 0.274 V left across the front end's unit
current source at hbtw_resb_cold. The crossed R8 pairs move the bias core
current from 0.70 uA (hbtb_resw_cold) to 1.50 uA (hbtw_resb_hot) and the
front end's unit current from 0.66 uA to 1.35 uA between the same two
corners. No block stops working there.

ctrl_check finds no wrong select value and no overlap (ctrl_selects) and no
extra change of sel_a or sel_b in any half cycle (ctrl_steering) at all nine
corners. The shortest phase gap is 3.95 ns (ph2 to ph1 at ff_wcs_cold), and
the last change of bs comes 14.4 ns (ff_low_hot) to 19.3 ns (ss_bcs_cold)
after the rising clock edge with the schematic quantizer.

Two runs of an earlier commit stopped and now run through. ota_loop at
ss_bcs_cold met NaN in its operating point until the bench got a 1 TOhm
shunt on every node, which moves the figures at the other corners by under
0.01 dB and 0.01 degrees. ctrl_check at ff_low_hot stopped on "timestep too
small" at 11.013 us with the hs_ctrl of commit a23c8f4.

.. include:: crossings_figures.rst
