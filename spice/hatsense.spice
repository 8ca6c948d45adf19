* hatsense analog macro

.subckt hatsense VDD VSS clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs

* bias and references
xbias VDD VSS vg vq vbp vbn hs_bias

* bipolar front end
xfrontend VDD VSS vbn trim5 trim4 trim3 trim2 trim1 trim0 sel_a sel_b vbe hs_frontend

* sampling network and integrator
xscnet VDD VSS vbe vg vinv vint p_vg p_inv v_vg v_inv v_lo v_hi_n i_nor i_nor_n i_swp i_swp_n rst rst_n
+ hs_scnet
xota VDD VSS vbp vbn vinv vg vint hs_ota

* quantizer, threshold on its own reference
xquant VDD VSS vbp vint vq clk_q qa qb hs_quant

* phases, latch and selects
xctrl VDD VSS clk rst_int chop qa qb clk_q bs sel_a sel_b p_vg p_inv v_vg v_inv v_lo v_hi_n
+ i_nor i_nor_n i_swp i_swp_n rst rst_n hs_ctrl

* n-well to substrate capacitance of hs_quant's two input wells (estimate).
* Magic's extraction rules for this kit leave it out, so it is added here for
* the drawn quantizer and its LVS schematic alike. Without it, runs with the
* drawn quantizer stopped within a few cycles at every corner.
cw_inp_well vint VSS 10f
cw_inn_well vq VSS 10f

* estimated wire loads between blocks, about 0.1 fF/um of Metal2
cw_vbe vbe VSS 10f
cw_vg vg VSS 15f
cw_vq vq VSS 8f
cw_vint vint VSS 10f
cw_vinv vinv VSS 5f
cw_vbp vbp VSS 15f
cw_vbn vbn VSS 15f
cw_qa qa VSS 3f
cw_qb qb VSS 3f
cw_clkq clk_q VSS 5f
cw_sela sel_a VSS 5f
cw_selb sel_b VSS 5f
* switch lines from hs_ctrl to hs_scnet
cw_pvg p_vg VSS 5f
cw_pinv p_inv VSS 5f
cw_vvg v_vg VSS 5f
cw_vinvsw v_inv VSS 5f
cw_vlo v_lo VSS 5f
cw_vhin v_hi_n VSS 5f
cw_inor i_nor VSS 5f
cw_inorn i_nor_n VSS 5f
cw_iswp i_swp VSS 5f
cw_iswpn i_swp_n VSS 5f
cw_rst rst VSS 5f
cw_rstn rst_n VSS 5f
cw_bs bs VSS 5f
.ends hatsense
