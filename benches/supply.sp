* hatsense supply: mean current of the macro over 20 converting cycles
.include spice/hatsense.spice
.include spice/hs_ctrl.spice
.include benches/macro_drive.spice
* Integrate with backward Euler (gear, first order) and steps of 2 ns or less.
* Second-order gear and longer steps stopped on "timestep too small" a few ns
* after a clock edge, and minbreak keeps the clock's breakpoints apart.
.option method=gear maxord=1 reltol=1e-3 rshunt=1e12 minbreak=1e-12 itl4=100

* The drivers and the load have their own supply, so only the macro is measured
vdd VDD 0 {vdd}
vdrive VDRV 0 {vdd}
xdrive VDRV 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 macro_drive half=100
xdut VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs hatsense
xload bs_q bs_qn clk_n bs VDRV VDRV 0 sg13g2_dfrbp_1
xclkn clk_n clk VDRV 0 sg13g2_inv_1

* Guide the operating point to the running state of the bias core, which
* also has a zero-current solution in a DC analysis
.nodeset v(xdut.xbias.g)={vdd-0.35} v(xdut.vbn)=0.3

.control
tran 5n 25u 0 2n
meas tran idd_avg avg i(vdd) from=5u to=25u
if length(idd_avg) = 1
  let idd_ua = -1e6 * idd_avg
  echo "idd_ua = $&idd_ua"
end
.endc
.end
