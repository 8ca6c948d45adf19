* hs_frontend 1:8 current ratio

* supply ramp, so that the bias starts as it does at power-up
Vdd vdd 0 pwl(0 0 1u {vdd})

* bias and front end. A configuration that lists hs_frontend alone supplies
* only its netlist, and one that lists hs_bias replaces this copy.
.include $ROOT/build/hs_bias.spice
XB vdd 0 vg vq vbp vbn hs_bias
X1 vdd 0 vbn t5 t4 t3 t2 t1 t0 sel_a sel_b vbe hs_frontend

* sampling capacitors on vbe (C_ptat and C_vbe, 17 units)
XCL vbe 0 cap_cmim w=23.5e-6 l=23.5e-6 m=1

* trim code 32 through kit resistors
XRT5 vdd t5 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XRT4 t4 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XRT3 t3 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XRT2 t2 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XRT1 t1 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XRT0 t0 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0

* sel_a high for 10 us, then low, 1 ns edges through 10 kohm
Vsa sa 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0)
Vsb sb 0 pwl(0 0 10u 0 10.001u {vdd})
XRSA sa sel_a 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XRSB sb sel_b 0 rppd w=0.5e-6 l=20e-6 m=1 b=0

* NMOS unit on vbn as the trim reference
Vref dref 0 0.3
XMREF dref vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

.option method=gear reltol=1e-4
.save v(vbe) v(vdd) v(x1.vbeb) v(x1.d1) v(x1.d5) i(Vref) @q.x1.xqa.qnpn13g2[ie]

.control
tran 2n 20u uic

* QA current with the group (sel_a high) and with the one (sel_a low)
let iqa = abs(@q.x1.xqa.qnpn13g2[ie])
meas tran igroup FIND iqa AT=9.9u
meas tran ione FIND iqa AT=19.9u
meas tran vbe_group FIND v(vbe) AT=9.9u
meas tran vbe_one FIND v(vbe) AT=19.9u
meas tran vbeb_one FIND v(x1.vbeb) AT=9.9u
meas tran vdrain FIND v(x1.d1) AT=9.9u
meas tran vsupply FIND v(vdd) AT=9.9u
meas tran iref FIND i(Vref) AT=19.9u

* time constant of vbe after the step down to one unit
let vtau = vbe_one + 0.3679 * (vbe_group - vbe_one)
meas tran ttau WHEN v(vbe)=$&vtau FALL=LAST

* report
let ratio_error_pct = 100 * ((igroup / ione) / 8 - 1)
let unit_ua = ione * 1e6
let trim_scale_32 = ione / abs(iref)
let unit_vds_v = vsupply - vdrain
let vbe_tau_ns = (ttau - 10.0005u) * 1e9
echo "vbe_group_v = $&vbe_group"
echo "vbe_one_v = $&vbe_one"
echo "vbeb_one_v = $&vbeb_one"
echo "unit_ua = $&unit_ua"
echo "trim_scale_32 = $&trim_scale_32"
echo "unit_vds_v = $&unit_vds_v"
echo "vbe_tau_ns = $&vbe_tau_ns"
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
