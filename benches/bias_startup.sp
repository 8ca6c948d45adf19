* hs_bias start-up from an all-zero state

* supplies, 1 us and 100 us ramps
Vdd1 vdd1 0 pwl(0 0 1u {vdd})
Vdd2 vdd2 0 pwl(0 0 100u {vdd})

* devices under test
X1 vdd1 0 vg1 vq1 vbp1 vbn1 hs_bias
X2 vdd2 0 vg2 vq2 vbp2 vbn2 hs_bias

* sampling network on vg, quantizer bodies on vq
XCG1 vg1 0 cap_cmim w=23.5e-6 l=23.5e-6 m=1
XCQ1 vq1 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
XCG2 vg2 0 cap_cmim w=23.5e-6 l=23.5e-6 m=1
XCQ2 vq2 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1

* gates of the unit sources fed by vbn (8) and vbp (6)
Vdl vdl 0 {vdd}
XLN1 vdl vbn1 0 0 sg13_lv_nmos w=16u l=2u ng=8 m=1
XLP1 dl1 vbp1 vdd1 vdd1 sg13_lv_pmos w=24u l=2u ng=6 m=1
Vlp1 dl1 0 0
XLN2 vdl vbn2 0 0 sg13_lv_nmos w=16u l=2u ng=8 m=1
XLP2 dl2 vbp2 vdd2 vdd2 sg13_lv_pmos w=24u l=2u ng=6 m=1
Vlp2 dl2 0 0

* copy of the core resistor at its own drop
Vr rr 0 0.07
XRC rr 0 0 rppd w=0.5e-6 l=135e-6 m=1 b=0

* copies of the 1x core PMOS at 30 nA and 90 nA for the slope factor
* Hold each drain 0.3 V below its gate, because a plain diode at 30 nA
* has under 3 VT across it at fast_hot and reads a false slope.
Vsn sn 0 {vdd}
XPA da ga sn sn sg13_lv_pmos w=40u l=1u ng=4 m=1
Vsa ga da 0.3
Ia da 0 30n
XPB db gb sn sn sg13_lv_pmos w=40u l=1u ng=4 m=1
Vsb gb db 0.3
Ib db 0 90n

* thermal voltage at the run temperature
Bvt nvt 0 V=8.617333262e-5*(temper+273.15)

.option method=gear reltol=1e-4
.save v(vdd1) v(vdd2) v(x1.s2) v(x2.s2) v(vg2) v(vq2) v(vbn2) v(vbp2) v(ga) v(gb) v(sn) v(nvt)
+ i(Vr) i(Vdd2) i(Vlp2) @n.x1.xmstart.nsg13_lv_nmos[ids] @n.x2.xmstart.nsg13_lv_nmos[ids]

.control
tran 20n 130u uic
let last = length(time) - 1

* read resistor, slope factor and thermal voltage
let rcore = 0.07 / abs(i(Vr)[last])
let vt = v(nvt)[last]
let nslope = (v(ga)[last] - v(gb)[last]) / (vt * ln(3))
let iexpect = nslope * vt * ln(8) / rcore

* core currents from the drop on the core resistor
let icore1 = (v(vdd1) - v(x1.s2)) / rcore
let icore2 = (v(vdd2) - v(x2.s2)) / rcore
let ifinal1 = icore1[last]
let ifinal2 = icore2[last]
let ratio1 = ifinal1 / iexpect
let ratio2 = ifinal2 / iexpect

* start-up branch against the core at the end
let istart1 = abs(@n.x1.xmstart.nsg13_lv_nmos[ids])
let istart2 = abs(@n.x2.xmstart.nsg13_lv_nmos[ids])
let share1 = istart1[last] / ifinal1
let share2 = istart2[last] / ifinal2

* time from 90 % supply to the last exit from the 5 % band
let vfinal = v(vdd1)[last]
let t90a = vecmax(time * (v(vdd1) lt 0.9 * vfinal))
let t90b = vecmax(time * (v(vdd2) lt 0.9 * vfinal))
let tset1 = vecmax(time * (abs(icore1 - ifinal1) gt 0.05 * ifinal1))
let tset2 = vecmax(time * (abs(icore2 - ifinal2) gt 0.05 * ifinal2))
let start1 = tset1 - t90a
let start2 = tset2 - t90b
let startw = start1
if start2 > start1
  let startw = start2
end
if startw < 0
  let startw = 0
end

* report diagnostics
let core_ua_fast = ifinal1 * 1e6
let core_ua_slow = ifinal2 * 1e6
let expected_ua = iexpect * 1e6
let startup_pct_fast = share1 * 100
let startup_pct_slow = share2 * 100
let r_kohm = rcore / 1e3
let vg_v = v(vg2)[last]
let vq_v = v(vq2)[last]
let vbn_v = v(vbn2)[last]
let vbp_v = v(vbp2)[last]
let bias_idd_ua = (abs(i(Vdd2)[last]) - abs(i(Vlp2)[last])) * 1e6
let start_fast_us = start1 * 1e6
let start_slow_us = start2 * 1e6
echo "core_ua_fast = $&core_ua_fast"
echo "core_ua_slow = $&core_ua_slow"
echo "expected_ua = $&expected_ua"
echo "n_slope = $&nslope"
echo "r_kohm = $&r_kohm"
echo "startup_pct_fast = $&startup_pct_fast"
echo "startup_pct_slow = $&startup_pct_slow"
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "vg_v = $&vg_v"
echo "vq_v = $&vq_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "bias_idd_ua = $&bias_idd_ua"

* print start_us only for a core near its design value with the start-up off
let ok = (ratio1 gt 0.8) * (ratio1 lt 1.2) * (ratio2 gt 0.8) * (ratio2 lt 1.2)
let ok = ok * (share1 lt 0.01) * (share2 lt 0.01)
if ok > 0.5
  let start_us = startw * 1e6
  echo "start_us = $&start_us"
else
  echo "bias_startup: core off its design value or start-up still on, no start_us"
end
.endc

.end
