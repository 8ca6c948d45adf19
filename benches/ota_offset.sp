ota_offset: integrator OTA input offset in unity feedback through the reset switch

Vdd VDD 0 {vdd}

* Bias, references and front end of the macro, QA at one unit, trim code 32
XBIAS VDD 0 vg vq vbp vbn hs_bias
XFE VDD 0 vbn VDD 0 0 0 0 0 0 VDD vbe hs_frontend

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

* Load vint with the quantizer, tracking, and its latch
XQ VDD 0 vbp vint vq clkq qa qb hs_quant
XRQ 0 clkq 0 rppd w=0.5e-6 l=5e-6 m=1 b=0
XLA d qb dn VDD 0 sg13g2_nor2_1
XLB dn qa d VDD 0 sg13g2_nor2_1

* Guide the operating point to the running state of the bias core, which
* also has a zero-current solution in a DC analysis
.nodeset v(xbias.g)={vdd-0.35} v(vbn)=0.3

.control
set noaskquit
echo "ota_offset: operating point"
op
let offset_mv = (v(vint) - v(vg))*1000
print v(vint) v(vg)
echo "offset_mv = $&offset_mv"
.endc
.end
