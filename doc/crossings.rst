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
nominal devices. It lies outside signoff/, so CI never runs it. To run every
bench at every crossing, type::

    make crossings

The target netlists the schematics, runs the 45 pairs with ``signoff sim``,
two at a time, each in its own folder build/crossings/BENCH.CORNER, and then
calls crossings/collect.py. The script holds each printed figure to its row
in signoff/hatsense.limits.toml or signoff/hatsense.toml, prints one line a
row and corner, and rewrites doc/crossings_figures.rst. It exits non-zero
when a row is missed or a run gives no figures, so a stopped run never
passes. On 8 cores shared with other simulations the whole target took 9
to 11 minutes in three runs.

To repeat one run while you mend a block, type for example::

    signoff sim crossings/crossings.toml ota_loop --corner ss_bcs_cold --out build/x

Results
-------

The figures below come from the schematics with nominal devices, in the run
of ``make crossings`` on the circuits of commit a23c8f4 (the commits that
added this page changed no circuit). After the table of corners, the table
of rows holds each row's figure against its limit. current_ratio_error is a
sigma over mismatch samples, so the nominal ratio error is listed for
reference and not judged. The tables after it give every figure that each
bench printed.

Of the 45 runs, 43 gave figures, and every row is met wherever a figure
exists. The smallest margins are the OTA phase margin of 57.2 degrees at
ss_bcs_hot (reset configuration), the quantizer forward bias of 169 mV at
ss_bcs_cold, and the 0.274 V left across the front end's unit current
source at hbtw_resb_cold. The crossed R8 pairs move the bias core current
from 0.70 uA (hbtb_resw_cold) to 1.50 uA (hbtw_resb_hot) and the front
end's unit current from 0.66 uA to 1.35 uA between the same two corners. No
block stops working there.

Two runs stop without figures, so two rows have no figure at one crossing:

ota_loop at ss_bcs_cold
    The operating point diverges to NaN through gmin and source stepping,
    and the transient operating point then stops on "timestep too small",
    naming the npn13G2 of the hold configuration's front end. ota_dc_gain
    and ota_phase_margin have no figure there. The failure follows slow MOS
    with fast resistors when cold. Single runs of the same bench outside the
    target (schematic) gave the figures below. The first two are ``signoff
    sim crossings/crossings.toml ota_loop --corner ss_bcs_cold --at
    temp=T``. The next three ran the bench at a corner added to a scratch
    copy of the configuration, and the last three ran a scratch copy of the
    bench with one option added.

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

ctrl_check at ff_low_hot
    The transient stops at 11.013 us, 13 ns after a clock edge, on
    "timestep too small" at node xbias.g of the bias core. ctrl_selects has
    no figure there. ``signoff sim crossings/crossings.toml ctrl_check
    --corner ff_low_hot`` with ``--at temp=124`` and with ``--at vdd=1.09``
    (schematic) runs through with wrong_selects 0 both times, and so do
    scratch copies of the bench at ff_low_hot with the transient's largest
    step cut from 10 ns to 5 ns or 2 ns. The stop is numerical. hs_ctrl is
    still changing, so this case is to be run again with ``make crossings``
    once it has settled.

.. include:: crossings_figures.rst
