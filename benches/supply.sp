* hatsense supply: mean current of the macro over 20 converting cycles
.include spice/hatsense.spice
.include spice/hs_ctrl.spice
.include benches/macro_drive.spice
* Keep steps at 5 ns or less. With 20 ns steps between edges the transient
* stopped on "timestep too small" at a later edge.
.option method=gear reltol=1e-3 rshunt=1e12

* The drivers and the load have their own supply, so only the macro is measured
vdd VDD 0 {vdd}
vdrive VDRV 0 {vdd}
xdrive VDRV 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 macro_drive half=100
xdut VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs hatsense
xload bs_q bs_qn clk_n bs VDRV VDRV 0 sg13g2_dfrbp_1
xclkn clk_n clk VDRV 0 sg13g2_inv_1

.control
tran 5n 25u 0 5n
meas tran idd_avg avg i(vdd) from=5u to=25u
if length(idd_avg) = 1
  let idd_ua = -1e6 * idd_avg
  echo "idd_ua = $&idd_ua"
end
.endc
.end
