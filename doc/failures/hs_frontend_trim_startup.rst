Slow start-up of the unit-count trim in hs_frontend
===================================================

The first unit-count trim carried 116 PMOS units of W 1 um, L 8 um on pa
and 71 NMOS units with cascode fingers on nb and nc. In the model fit's
front-end deck (a 1 us supply ramp, VBE read at 9.9 us and compared with
its value at 8.9 us) VBE at p units still moved 527 uV at slow_cold and
17.7 uV at tt against the 20 uV that the fit accepts (private runs of the
same deck, schematic). The front end before the rebuild moved 9 uV at
slow_cold.

At slow_cold the bias gives vbn at about 1.2 us, and pa and nb took until
2.5 us and 4.5 us to charge at 0.3 uA to 0.6 uA. The gate line vgp of the
unit sources then slews 0.5 V at the unit current and settles with a time
constant of about 0.8 us, so the chain was not settled by 9 us.

The fix shortens the PMOS unit to W 0.5 um, L 4 um, which keeps W/L 1/8 at
a quarter of the area, and doubles the current of the NMOS diode by a
smaller PMOS diode. The diode vgp is two unit sources, which doubles the
current that slews vgp and halves its time constant. VBE now moves 6.1 uV
at slow_cold and 0.4 uV at tt in the same deck. The supply current of the
macro at tt rose from 37.3 uA to 39.1 uA, against a limit of 40 uA
(`signoff sim signoff/hatsense.toml supply --corner tt`, schematic).
