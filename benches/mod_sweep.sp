* hatsense mod_sweep: 100 cycles at five temperatures
.include spice/hatsense.spice
.include spice/hs_ctrl.spice
.include benches/macro_drive.spice
* Keep steps at 5 ns or less. With 20 ns steps between edges the transient
* stopped on "timestep too small" at a later edge.
.option method=gear reltol=1e-3 rshunt=1e12

vdd VDD 0 {vdd}
xdrive VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 macro_drive half=50
xdut VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs hatsense

* load bs with the decimation flip-flop, clocked on the falling edge
xload bs_q bs_qn clk_n bs VDD VDD 0 sg13g2_dfrbp_1
xclkn clk_n clk VDD 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames

* run each temperature from its own operating point
foreach celsius -40 0 40 85 125
  option temp=$celsius
  tran 5n 100.6u 0 5n
  wrdata sweep_$celsius.txt v(clk) v(bs) v(xdut.vbe) v(xdut.sel_a) v(chop)
  destroy all
end
.endc
.end
