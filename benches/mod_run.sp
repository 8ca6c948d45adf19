* hatsense mod_run: 200 cycles from integrator reset, chop flipped at cycle 100
.include spice/hatsense.spice
.include spice/hs_ctrl.spice
.include build/drive_mod_run.spice

* Integrate with second-order gear and steps of 20 ns or less. The driver
* lists every clock corner in a PWL and puts a breakpoint every 0.5 ns for
* 24 ns after each clock edge, so no long step lands where a slow node crosses
* a logic threshold. Such a step sent Newton to NaN in the kit's MOS models.
.option method=gear maxord=2 reltol=1e-3 rshunt=1e12

* Ramp the supply from zero, so every run starts from the same state and no
* operating point is needed. Four cycles with the integrator held in reset
* follow before the conversion's own reset cycle.
vdd VDD 0 PWL(0 0 1u {vdd})
xdrive VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 macro_drive
xdut VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs hatsense

* load bs with the decimation flip-flop, clocked on the falling edge
xload bs_q bs_qn clk_n bs VDD VDD 0 sg13g2_dfrbp_1
xclkn clk_n clk VDD 0 sg13g2_inv_1

.control
save v(clk) v(bs) v(xdut.vbe) v(xdut.sel_a) v(chop) v(xdut.vint) v(xdut.vg)
tran 5n 206.6u 0 20n uic

* stop on a transient that ended early
let end_time = time[length(time) - 1]
if end_time < 206.5u
  echo "mod_run: transient stopped early"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata mod_run.txt v(clk) v(bs) v(xdut.vbe) v(xdut.sel_a) v(chop) v(xdut.vint) v(xdut.vg)
rusage totiter traniter tranpoints trancuts time
.endc
.end
