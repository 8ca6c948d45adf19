* hatsense supply: mean current of the macro over 20 converting cycles
.include spice/hatsense.spice
.include spice/hs_ctrl.spice
.include build/drive_supply.spice

* Same settings, supply ramp and drive as mod_run
.option method=gear maxord=2 reltol=1e-3 rshunt=1e12

* The drivers and the load have their own supply, so only the macro is measured
vdd VDD 0 PWL(0 0 1u {vdd})
vdrive VDRV 0 PWL(0 0 1u {vdd})
xdrive VDRV 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 macro_drive
xdut VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs hatsense
xload bs_q bs_qn clk_n bs VDRV VDRV 0 sg13g2_dfrbp_1
xclkn clk_n clk VDRV 0 sg13g2_inv_1

.control
save i(vdd) v(clk)
tran 5n 31u 0 20n uic
let end_time = time[length(time) - 1]
if end_time < 30.9u
  echo "supply: transient stopped early"
  quit 1
end

* average over converting cycles 5 to 25
meas tran idd_avg avg i(vdd) from=11u to=31u
if length(idd_avg) = 1
  let idd_ua = -1e6 * idd_avg
  echo "idd_ua = $&idd_ua"
end
.endc
.end
