* hatsense mod_sweep: 60 cycles at five temperatures
.include spice/hatsense.spice
.include spice/hs_ctrl.spice
.include benches/macro_drive.spice
* Integrate with backward Euler (gear, first order) and steps of 2 ns or less.
* Second-order gear and longer steps stopped on "timestep too small" a few ns
* after a clock edge, and minbreak keeps the clock's breakpoints apart.
.option method=gear maxord=1 reltol=1e-3 rshunt=1e12 minbreak=1e-12 itl4=100

vdd VDD 0 {vdd}
xdrive VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 macro_drive half=30
xdut VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs hatsense

* load bs with the decimation flip-flop, clocked on the falling edge
xload bs_q bs_qn clk_n bs VDD VDD 0 sg13g2_dfrbp_1
xclkn clk_n clk VDD 0 sg13g2_inv_1

* Guide the operating point to the running state of the bias core, which
* also has a zero-current solution in a DC analysis
.nodeset v(xdut.xbias.g)={vdd-0.35} v(xdut.vbn)=0.3

.control
set wr_singlescale
set wr_vecnames

* run each temperature from its own operating point
foreach celsius -40 0 40 85 125
  option temp=$celsius
  tran 5n 60.6u 0 2n

  * stop at the first temperature whose transient ended early
  let end_time = time[length(time) - 1]
  if end_time < 60.5u
    echo "mod_sweep: transient at $celsius C stopped early"
    quit 1
  end
  wrdata sweep_{$celsius}.txt v(clk) v(bs) v(xdut.vbe) v(xdut.sel_a) v(chop)
  destroy all
end
.endc
.end
