ota_offset: integrator OTA input offset in unity feedback through the reset switch

Vdd VDD 0 {vdd}

* Stand in for hs_bias until that cell exists. A PTAT current of 1 uA at 27 C
* feeds one diode-connected unit for each gate bias, and vg comes from 0.45*VDD
* through rppd (about the follower's 9 kohm) onto the 5 pF cap_cmim.
Bbn VDD vbn I = 1u*(temper+273.15)/300.15
XMDN vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
Bbp vbp 0 I = 1u*(temper+273.15)/300.15
XMDP vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
Vref ref 0 {0.45*vdd}
XRG ref vg 0 rppd w=0.5e-6 l=17e-6 m=1 b=0
XCG vg 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1

* Stand in for hs_frontend with QA at one unit
Bqa VDD vbe I = 1u*(temper+273.15)/300.15
XQA vbe vbe 0 0 npn13G2 Nx=1

* Tie the switch controls for ph1 with reset, c = 0
XRC1 VDD p_vg 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC2 0 p_inv 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC3 VDD v_vg 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC4 0 v_inv 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC5 VDD v_lo 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC6 VDD v_hi_n 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC7 VDD i_nor 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC8 0 i_nor_n 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC9 0 i_swp 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC10 VDD i_swp_n 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC11 VDD rst 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XRC12 0 rst_n 0 rppd w=0.5e-6 l=5e-6 m=1 b=0

* Close the OTA around itself through the reset switch
XSC VDD 0 vbe vg vinv vint p_vg p_inv v_vg v_inv v_lo v_hi_n i_nor i_nor_n i_swp i_swp_n rst rst_n hs_scnet
XOTA VDD 0 vbp vbn vinv vg vint hs_ota

* Load vint with 300 fF in place of the hs_quant body input until that cell exists
Cquant vint 0 300f

.control
set noaskquit
echo "ota_offset: operating point"
op
let offset_mv = (v(vint) - v(vg))*1000
print v(vint) v(vg)
echo "offset_mv = $&offset_mv"
.endc
.end
