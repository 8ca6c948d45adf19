ota_loop: integrator OTA loop gain in the transfer, hold and reset configurations

* Build one integrator held in one switch configuration
.subckt loop_cell VDD VSS pvg pinv vvg vinv_c vlo vhi_n inor inor_n iswp iswp_n rs rs_n clkq_tie net ota

* Tie the switch controls
XRC1 pvg p_vg VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC2 pinv p_inv VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC3 vvg v_vg VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC4 vinv_c v_inv VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC5 vlo v_lo VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC6 vhi_n v_hi_n VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC7 inor i_nor VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC8 inor_n i_nor_n VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC9 iswp i_swp VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC10 iswp_n i_swp_n VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC11 rs rst VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC12 rs_n rst_n VSS rppd w=0.5e-6 l=5e-6 m=1 b=0

* Bias, references and front end of the macro, QA at one unit, trim code 32
XBIAS VDD VSS vg vq vbp vbn hs_bias
XFE VDD VSS vbn VDD VSS VSS VSS VSS VSS VSS VDD vbe hs_frontend

* Place the integrator under test
XSC VDD VSS vbe vg net vint p_vg p_inv v_vg v_inv v_lo v_hi_n i_nor i_nor_n i_swp i_swp_n rst rst_n hs_scnet
Vidd VDD vdd_ota 0
XOTA vdd_ota VSS vbp vbn ota vg vint hs_ota

* Load vint with the quantizer and its latch. The quantizer is held in reset in
* every configuration, because latched its bistable stage stopped the
* operating point at slow_cold. Its n-well input, the load on vint, is there
* in both states.
XQ VDD VSS vbp vint vq clkq qa qb hs_quant
XRQ clkq_tie clkq VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XLA d qb dn VDD VSS sg13g2_nor2_1
XLB dn qa d VDD VSS sg13g2_nor2_1

* Hold the DC point where C_int leaves vinv without a DC path. The inductor is
* open above a few hertz, so the loop gain there is that of the capacitors.
Lservo vint net 1e12
.ends loop_cell

* Blocks of the loop. A configuration that lists one of them alone supplies
* only its netlist, and one that lists these blocks replaces the copies.
.include $ROOT/build/hs_bias.spice
.include $ROOT/build/hs_frontend.spice
.include $ROOT/build/hs_scnet.spice
.include $ROOT/build/hs_quant.spice
.include $ROOT/build/hs_ota.spice

Vdd VDD 0 {vdd}

* Shunt every node with 1e12 ohm. Without it the reset cell's operating point
* ended in NaN at slow_cold in every stepping method, on the schematic with a
* wider input pair and on the extracted layout, while ota_offset converged.
* A shunt of 1e10 ohm lowered the gain by 1.3 dB, so 1e12 leaves it alone.
.option rshunt=1e12

* Break each loop at the OTA's inverting input with a series voltage and a shunt current source

* Transfer: ph2 with b = 0, c = 0 (C_ptat to vinv, C_vbe parked on vg and VSS)
Xtransfer VDD 0 0 VDD VDD 0 VDD VDD VDD 0 0 VDD 0 VDD 0 net1 ota1 loop_cell
Vi1 ota1 net1 dc 0 ac 1
Ii1 0 ota1 dc 0 ac 0

* Hold: ph1 with c = 0 (sampling plates on vg, C_int alone on vinv)
Xhold VDD 0 VDD 0 VDD 0 VDD VDD VDD 0 0 VDD 0 VDD 0 net2 ota2 loop_cell
Vi2 ota2 net2 dc 0 ac 1
Ii2 0 ota2 dc 0 ac 0

* Reset: ph1 with rst
Xreset VDD 0 VDD 0 VDD 0 VDD VDD VDD 0 0 VDD VDD 0 0 net3 ota3 loop_cell
Vi3 ota3 net3 dc 0 ac 1
Ii3 0 ota3 dc 0 ac 0

* Guide the operating point to the running state of each bias core, which
* also has a zero-current solution in a DC analysis, and of the front end's
* trim chain, whose own operating point failed to converge at slow_cold in
* the second AC analysis without it (levels near tt)
.nodeset v(xtransfer.xbias.g)={vdd-0.35} v(xtransfer.vbn)=0.3
.nodeset v(xtransfer.xfe.pa)={vdd-0.38} v(xtransfer.xfe.pr)={vdd-0.39} v(xtransfer.xfe.vgp)={vdd-0.48} v(xtransfer.xfe.nb)=0.27 v(xtransfer.xfe.nc)=0.55 v(xtransfer.xfe.kg)=0.44 v(xtransfer.xfe.dr)=0.28 v(xtransfer.xfe.yr)=0.27 v(xtransfer.vbe)=0.66
.nodeset v(xhold.xbias.g)={vdd-0.35} v(xhold.vbn)=0.3
.nodeset v(xhold.xfe.pa)={vdd-0.38} v(xhold.xfe.pr)={vdd-0.39} v(xhold.xfe.vgp)={vdd-0.48} v(xhold.xfe.nb)=0.27 v(xhold.xfe.nc)=0.55 v(xhold.xfe.kg)=0.44 v(xhold.xfe.dr)=0.28 v(xhold.xfe.yr)=0.27 v(xhold.vbe)=0.66
.nodeset v(xreset.xbias.g)={vdd-0.35} v(xreset.vbn)=0.3
.nodeset v(xreset.xfe.pa)={vdd-0.38} v(xreset.xfe.pr)={vdd-0.39} v(xreset.xfe.vgp)={vdd-0.48} v(xreset.xfe.nb)=0.27 v(xreset.xfe.nc)=0.55 v(xreset.xfe.kg)=0.44 v(xreset.xfe.dr)=0.28 v(xreset.xfe.yr)=0.27 v(xreset.vbe)=0.66

.control
set noaskquit
echo "ota_loop: operating point"
op
print v(xtransfer.vint) v(xtransfer.vg) v(xhold.vint) v(xreset.vint) v(xtransfer.vbe)
let ota_idd_ua = i(v.xtransfer.vidd)*1e6
print ota_idd_ua

* Run the voltage injection, then the current injection (Middlebrook)
echo "ota_loop: voltage injection"
ac dec 40 10 1g
let tv1 = -v(net1)/v(ota1)
let tv2 = -v(net2)/v(ota2)
let tv3 = -v(net3)/v(ota3)
let gain1 = v(xtransfer.vint)/(v(ota1)-v(xtransfer.vg))
let gain2 = v(xhold.vint)/(v(ota2)-v(xhold.vg))
let gain3 = v(xreset.vint)/(v(ota3)-v(xreset.vg))
alter @vi1[acmag]=0
alter @vi2[acmag]=0
alter @vi3[acmag]=0
alter @ii1[acmag]=1
alter @ii2[acmag]=1
alter @ii3[acmag]=1
echo "ota_loop: current injection"
ac dec 40 10 1g
let ti1 = i(vi1)/(1-i(vi1))
let ti2 = i(vi2)/(1-i(vi2))
let ti3 = i(vi3)/(1-i(vi3))
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let t3 = (ac1.tv3*ti3-1)/(ac1.tv3+ti3+2)
* Combine the two injections into the loop gain
let tdb1 = db(t1)
let tdb2 = db(t2)
let tdb3 = db(t3)
let tph1 = 180 + cph(t1)*180/pi
let tph2 = 180 + cph(t2)*180/pi
let tph3 = 180 + cph(t3)*180/pi
let adb1 = db(ac1.gain1)
let adb2 = db(ac1.gain2)
let adb3 = db(ac1.gain3)

* keep the loop gain of the three configurations for the datasheet
wrdata ota_loop_gain.txt tdb1 tph1 tdb2 tph2 tdb3 tph3

* Take the DC gain as the OTA's own gain vint/(vinv - vg) at 10 Hz, in the
* loop's operating point and with its real load
let fail = 0
let g1 = adb1[0]
let g2 = adb2[0]
let g3 = adb3[0]
let fc1 = -1
let fc2 = -1
let fc3 = -1
meas ac fc1 when tdb1=0 fall=1
meas ac fc2 when tdb2=0 fall=1
meas ac fc3 when tdb3=0 fall=1
if fc1 <= 0
  let fail = 1
end
if fc2 <= 0
  let fail = 1
end
if fc3 <= 0
  let fail = 1
end
* Find the phase margin at each crossover
if fail = 0
  meas ac pm1 find tph1 at=fc1
  meas ac pm2 find tph2 at=fc2
  meas ac pm3 find tph3 at=fc3
  let gmin = g1
  if g2 < gmin
    let gmin = g2
  end
  if g3 < gmin
    let gmin = g3
  end
  let pmin = pm1
  if pm2 < pmin
    let pmin = pm2
  end
  if pm3 < pmin
    let pmin = pm3
  end
  let f1 = fc1/1e6
  let f2 = fc2/1e6
  let f3 = fc3/1e6
  echo "dc_gain_db_transfer = $&g1"
  echo "dc_gain_db_hold = $&g2"
  echo "dc_gain_db_reset = $&g3"
  echo "phase_margin_deg_transfer = $&pm1"
  echo "phase_margin_deg_hold = $&pm2"
  echo "phase_margin_deg_reset = $&pm3"
  echo "crossover_mhz_transfer = $&f1"
  echo "crossover_mhz_hold = $&f2"
  echo "crossover_mhz_reset = $&f3"
  echo "dc_gain_db = $&gmin"
  echo "phase_margin_deg = $&pmin"
else
  echo "ota_loop: loop gain never crossed 0 dB, no figures"
end
.endc
.end
