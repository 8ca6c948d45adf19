Model checks ran slow_cold and fast_hot with typical passives
=============================================================

The first run of `make model_checks` gave trim codes 37 at slow_cold and 27
at fast_hot, where the model bench of the sign-off run chose 29 and 32. The
slow_cold and fast_hot corners of sweeps/model.toml gave only the process,
supply and temperature, so signoff loaded the typical resistor, capacitor
and bipolar models there, where the locked corners load wcs and bcs.

The two corners now repeat the locked ones whole, with res, cap and hbt. The
rerun chose codes 29 and 32, as the sign-off run did, and the table in
doc/model_checks.rst comes from it.
