* hs_ctrl phase and select logic

.subckt hs_ctrl VDD VSS clk rst_int chop qa qb clk_q bs sel_a sel_b p_vg p_inv v_vg v_inv
+ v_lo v_hi_n i_nor i_nor_n i_swp i_swp_n rst rst_n

* late clock for the signal-side phases
* ph1 and ph2 run from clk_late, one RC delay (45 kOhm, 36 fF, about 2 ns)
* behind clk, while the early copies of the plate switches to vg and vinv end
* at the clk edge itself. Every right plate is then open before its left plate
* moves off vbe or VSS, so the left plate switch charge stays off the sampled
* charge. The resistor is a transmission gate like those of the phases below.
xclk_n clk_n clk VDD VSS sg13g2_inv_1
xr_clkn clk VDD clk_rc VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
xr_clkp clk VSS clk_rc VDD sg13_lv_pmos w=0.15u l=0.6u ng=1 m=1
xc_clk clk_rc VSS cap_cmim w=4.9u l=4.9u m=1
xclk_sq clk_sq clk_rc VDD VSS sg13g2_inv_1
xclk_late clk_late clk_sq VDD VSS sg13g2_inv_1
xclk_late_n clk_late_n clk_late VDD VSS sg13g2_inv_1

* non-overlapping phases
* Each phase waits for the other's RC-delayed copy to fall. About 45 kOhm and 85 fF
* keep ph1 at least 3 ns after the rising clk_late edge. The cap was cut from 100 fF
* when clk_late came in, to keep the gap of the early phases under 10 ns at slow_cold.
xph1_raw ph1_raw clk_late_n ph2_late_n VDD VSS sg13g2_nor2b_1
xph2_raw ph2_raw clk_late ph1_late_n VDD VSS sg13g2_nor2b_1
xph1 ph1 ph1_raw VDD VSS sg13g2_buf_2
xph2 ph2 ph2_raw VDD VSS sg13g2_buf_2
* The resistor of each RC is an always-on transmission gate of long devices,
* about 45 kOhm. An rppd there, with the full swing across it at every edge,
* stopped whole-circuit transients on "timestep too small".
xr_ph1n ph1 VDD ph1_rc VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
xr_ph1p ph1 VSS ph1_rc VDD sg13_lv_pmos w=0.15u l=0.6u ng=1 m=1
xc_ph1 ph1_rc VSS cap_cmim w=7.5u l=7.5u m=1
xr_ph2n ph2 VDD ph2_rc VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
xr_ph2p ph2 VSS ph2_rc VDD sg13_lv_pmos w=0.15u l=0.6u ng=1 m=1
xc_ph2 ph2_rc VSS cap_cmim w=7.5u l=7.5u m=1
* Square up each RC node with three inverters before it clocks a gate or a
* latch. A single inverter left a slow edge on ph1_late_n, across which the
* swap latch fought itself and the transient stopped on "timestep too small".
xph1_sq1 ph1_sq1 ph1_rc VDD VSS sg13g2_inv_1
xph1_sq2 ph1_sq2 ph1_sq1 VDD VSS sg13g2_inv_1
xph1_late_n ph1_late_n ph1_sq2 VDD VSS sg13g2_inv_1
xph2_sq1 ph2_sq1 ph2_rc VDD VSS sg13g2_inv_1
xph2_sq2 ph2_sq2 ph2_sq1 VDD VSS sg13g2_inv_1
xph2_late_n ph2_late_n ph2_sq2 VDD VSS sg13g2_inv_1

* quantizer clock, low in ph2
xclk_q clk_q ph2 VDD VSS sg13g2_inv_1

* chop, taken in only once ph2 has ended
* chop moves just after the rising clk edge, about when ph2 falls. Used as it
* came, a change a few tenths of a ns early flipped the C_vbe plate switches
* in ph2 and shorted vbe to VSS through them. The latch is open from the fall
* of ph2 to the falling clk edge, so c moves only in the gap before ph1.
xc_gate c_gate ph2 clk_n VDD VSS sg13g2_nor2_1
xc c chop c_gate VDD VSS sg13g2_dlhq_1

* chop of the decision, taken in ph2 once the quantizer has reset
* The decision at the flip was made before the swap, so it keeps the old sign.
* chop_d moves only while clk is low and both qa and qb are low, so the bit
* latch is closed. Opened with ph2 alone, it moved while the drawn quantizer's
* outputs were still falling, and the flip cycle's bit changed in ph2.
xchop_gate chop_gate qa qb clk VDD VSS sg13g2_nor3_1
xchop_d chop_d c chop_gate VDD VSS sg13g2_dlhq_1
xchop_dn chop_dn chop_d VDD VSS sg13g2_inv_1

* bit latch, set by the decision in the sign of its own chop
* The latch takes qa or qb through chop_d, so b moves only at a decision. An
* XOR after the latch moved b at the rising edge after a chop flip as well,
* while the ph2 steering window was still open.
xset_n set_n qa chop_dn qb chop_d VDD VSS sg13g2_a22oi_1
xreset_n reset_n qb chop_dn qa chop_d VDD VSS sg13g2_a22oi_1
xb b set_n b_n VDD VSS sg13g2_nand2_1
xb_n b_n reset_n b VDD VSS sg13g2_nand2_1
xbs bs b VDD VSS sg13g2_buf_1

* decision taken into the latch
* valid rises only once the latch agrees with the decision that set it, and
* falls when the quantizer resets in ph2. Its path is two gates longer than
* b's, so b has settled before a window gated by valid opens.
xset_done set_done set_n b_n VDD VSS sg13g2_nor2_1
xreset_done reset_done reset_n b VDD VSS sg13g2_nor2_1
xvalid valid set_done reset_done VDD VSS sg13g2_or2_1

* early phases for the right plate switches
* Each rises with its phase and falls at the clk edge that ends it.
xph1_early ph1_early ph1 clk VDD VSS sg13g2_and2_1
xph2_early ph2_early ph2 clk_n VDD VSS sg13g2_and2_1

* right plate switches
xp_vg p_vg ph2_early b ph1_early VDD VSS sg13g2_a21o_1
xp_inv p_inv ph2_early b_n VDD VSS sg13g2_and2_1
xv_vg v_vg ph2_early b_n ph1_early VDD VSS sg13g2_a21o_1
xv_inv v_inv ph2_early b VDD VSS sg13g2_and2_1

* left plate switches of C_vbe
xe e b c VDD VSS sg13g2_xor2_1
xe_n e_n e VDD VSS sg13g2_inv_1
xc_n c_n c VDD VSS sg13g2_inv_1
xv_hi_n v_hi_n ph1 c ph2 e VDD VSS sg13g2_a22oi_1
xv_lo_n v_lo_n ph1 c_n ph2 e_n VDD VSS sg13g2_a22oi_1
xv_lo v_lo v_lo_n VDD VSS sg13g2_inv_1

* current steering of QA
* QA changes current one RC delay after a phase has started, when the right
* plates of C_ptat sit on vg or vinv and the plate switches have settled. A
* change in a non-overlap gap, with the right plates floating, let the switch
* charge pull vbe down by 0.12 V, and a change at the phase edge itself
* stopped whole-circuit transients on "timestep too small" in QA.
xwindow_lo_n window_lo_n ph1_sq2 valid clk_n ph2_late_n VDD VSS sg13g2_a22oi_1
xwindow_hi_n window_hi_n clk ph1_late_n ph2_sq2 VDD VSS sg13g2_a21oi_1

* p units requested in the window of each chop state
* The ph1 window waits for valid, because opened on time alone it steered on
* the previous bit whenever the decision came after the RC delay. The ph2
* window runs on into the next ph1 and takes its bit from b_s, a copy held
* since ph2, so a decision in that overlap cannot move it.
xb_s b_s b ph2 VDD VSS sg13g2_dlhq_1
xreq_lo req_lo b window_lo_n VDD VSS sg13g2_nor2_1
xreq_hi req_hi b_s window_hi_n VDD VSS sg13g2_nor2_1
* swap_late follows chop one RC delay into ph1, where both windows change
xreq req req_lo req_hi swap_late VDD VSS sg13g2_mux2_1
xreq_n req_n req VDD VSS sg13g2_inv_1

* The two selects come from a cross-coupled NOR pair, so they are never high
* together. Both steering switches of a unit then overlap on, and no unit
* source is left without a path at an edge.
xsel_a sel_a req_n sel_b VDD VSS sg13g2_nor2_1
xsel_b sel_b req sel_a VDD VSS sg13g2_nor2_1

* integrator reset in ph1 only
xrst_n rst_n rst_int ph1 VDD VSS sg13g2_nand2_1
xrst rst rst_n VDD VSS sg13g2_inv_1

* C_int orientation, break before make
* The early copy of chop opens with ph1 and the late copy with its RC-delayed
* image, so one pair of switches opens a full RC delay before the other closes.
xswap_early swap_early c ph1 VDD VSS sg13g2_dlhq_1
xswap_late swap_late c ph1_late_n VDD VDD VSS sg13g2_dllrq_1
xi_nor i_nor swap_early swap_late VDD VSS sg13g2_nor2_1
xi_nor_n i_nor_n i_nor VDD VSS sg13g2_inv_1
xi_swp i_swp swap_early swap_late VDD VSS sg13g2_and2_1
xi_swp_n i_swp_n i_swp VDD VSS sg13g2_inv_1

* estimated wire loads, about 20 um of Metal1 and Metal2 a net
cw_clk_n clk_n VSS 2f
cw_clk_sq clk_sq VSS 2f
cw_clk_late clk_late VSS 2f
cw_clk_late_n clk_late_n VSS 2f
cw_ph1_early ph1_early VSS 2f
cw_ph2_early ph2_early VSS 2f
cw_ph1_raw ph1_raw VSS 2f
cw_ph2_late_n ph2_late_n VSS 2f
cw_ph2_raw ph2_raw VSS 2f
cw_ph1_late_n ph1_late_n VSS 2f
cw_ph1 ph1 VSS 2f
cw_ph2 ph2 VSS 2f
cw_ph1_sq1 ph1_sq1 VSS 2f
cw_ph1_sq2 ph1_sq2 VSS 2f
cw_ph2_sq1 ph2_sq1 VSS 2f
cw_ph2_sq2 ph2_sq2 VSS 2f
cw_c_gate c_gate VSS 2f
cw_c c VSS 2f
cw_chop_gate chop_gate VSS 2f
cw_chop_d chop_d VSS 2f
cw_chop_dn chop_dn VSS 2f
cw_set_n set_n VSS 2f
cw_reset_n reset_n VSS 2f
cw_b b VSS 2f
cw_b_n b_n VSS 2f
cw_set_done set_done VSS 2f
cw_reset_done reset_done VSS 2f
cw_valid valid VSS 2f
cw_e e VSS 2f
cw_e_n e_n VSS 2f
cw_c_n c_n VSS 2f
cw_v_lo_n v_lo_n VSS 2f
cw_window_lo_n window_lo_n VSS 2f
cw_window_hi_n window_hi_n VSS 2f
cw_b_s b_s VSS 2f
cw_req_lo req_lo VSS 2f
cw_req_hi req_hi VSS 2f
cw_req req VSS 2f
cw_swap_late swap_late VSS 2f
cw_req_n req_n VSS 2f
cw_swap_early swap_early VSS 2f
.ends hs_ctrl
