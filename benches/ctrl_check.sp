ctrl_check: hs_ctrl phases, gaps and select equations

.include spice/hs_ctrl.spice

* supply and bias
vsup VDD 0 {vdd}
xbias VDD 0 vg vq vbp vbn hs_bias
* bias line across the macro, wire load (estimate)
cbias vbp VDD 100f

* clock, 1 MHz, rising at every whole microsecond from 1 us
* Every edge is listed in a PWL with a breakpoint grid after it. A periodic
* pulse source dropped edge breakpoints and stopped the run at tt.
.include build/clock_ctrl.spice
xclock VDD 0 clk clock_drive

* chop high in cycles 10 to 17, rst_int high in cycles 2 and 12, both 0.5 ns after the edge
vchop chop_src 0 pwl(0 {vdd} 10.0004u {vdd} 10.0006u 0 18.0004u 0 18.0006u {vdd})
xchop chop chop_src VDD 0 sg13g2_inv_1
vrst rst_src 0 pwl(0 {vdd} 2.0004u {vdd} 2.0006u 0 3.0004u 0 3.0006u {vdd}
+ 12.0004u {vdd} 12.0006u 0 13.0004u 0 13.0006u {vdd})
xrst rst_int rst_src VDD 0 sg13g2_inv_1

* quantizer input, +20 mV or -20 mV set in ph1 for the next decision
* decisions of cycles 1 to 25: 1011001011 01001101 1001011
vinp inp_src 0 pwl(0 0.52 1.25u 0.52 1.252u 0.48 2.25u 0.48 2.252u 0.52
+ 4.25u 0.52 4.252u 0.48 6.25u 0.48 6.252u 0.52 7.25u 0.52 7.252u 0.48
+ 8.25u 0.48 8.252u 0.52 10.25u 0.52 10.252u 0.48 11.25u 0.48 11.252u 0.52
+ 12.25u 0.52 12.252u 0.48 14.25u 0.48 14.252u 0.52 16.25u 0.52 16.252u 0.48
+ 17.25u 0.48 17.252u 0.52 19.25u 0.52 19.252u 0.48 21.25u 0.48 21.252u 0.52
+ 22.25u 0.52 22.252u 0.48 23.25u 0.48 23.252u 0.52)
vinn inn_src 0 0.5
xrp inp_src inp 0 rppd w=0.5u l=38.5u m=1 b=0
xrn inn_src inn 0 rppd w=0.5u l=38.5u m=1 b=0
cwp inp 0 20f
cwn inn 0 20f

* own supplies, so that each block's current can be read
vquant VDDQ 0 {vdd}
vctrl VDDC 0 {vdd}

xquant VDDQ 0 vbp inp inn clk_q qa qb hs_quant
xdut VDDC 0 clk rst_int chop qa qb clk_q bs sel_a sel_b p_vg p_inv v_vg v_inv v_lo v_hi_n
+ i_nor i_nor_n i_swp i_swp_n rst rst_n hs_ctrl

* switch gates and wires of hs_scnet and hs_frontend, and the bs input of the counter (estimates)
cl1 p_vg 0 10f
cl2 p_inv 0 10f
cl3 v_vg 0 10f
cl4 v_inv 0 10f
cl5 v_lo 0 10f
cl6 v_hi_n 0 10f
cl7 i_nor 0 10f
cl8 i_nor_n 0 10f
cl9 i_swp 0 10f
cl10 i_swp_n 0 10f
cl11 rst 0 10f
cl12 rst_n 0 10f
cl13 sel_a 0 30f
cl14 sel_b 0 30f
cl15 bs 0 10f

* At ss and -40 C the default tolerances stop the run on vbp with 'timestep too small',
* and gmin stepping of the latches meets NaN. Tighter abstol and vntol and a 1 TOhm shunt
* on every node clear both.
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12
.csparam supply={vdd}
.control
save v(clk) v(chop) v(rst_int) v(qa) v(qb) v(clk_q) v(bs) v(sel_a) v(sel_b) v(p_vg) v(p_inv)
+ v(v_vg) v(v_inv) v(v_lo) v(v_hi_n) v(i_nor) v(i_nor_n) v(i_swp) v(i_swp_n) v(rst) v(rst_n)
+ v(xdut.ph1) v(xdut.ph2) v(xdut.ph1_early) v(xdut.ph2_early) v(vg) i(vquant) i(vctrl)
* The run goes on 50 ns past the last rising clk edge, so the end of ph2 in cycle 25 is seen.
tran 1n 26.05u 0 10n

* stop on a transient that ended early
let end_time = time[length(time) - 1]
let complete = end_time ge 26u*0.999
if complete
  echo "transient complete"
else
  echo "transient stopped early"
  quit 1
end
let half = supply/2
let quarter = supply*supply/4

* measure the phase gaps around cycle 5
echo "measuring gaps"
meas tran clk_rise when v(clk)=$&half td=5.9u rise=1
meas tran ph1_fall when v(xdut.ph1)=$&half td=5.4u fall=1
meas tran ph2_rise when v(xdut.ph2)=$&half td=5.4u rise=1
meas tran ph2_fall when v(xdut.ph2)=$&half td=5.9u fall=1
meas tran ph1_rise when v(xdut.ph1)=$&half td=5.9u rise=1
meas tran clk_q_rise when v(clk_q)=$&half td=5.9u rise=1
meas tran clk_q_fall when v(clk_q)=$&half td=5.4u fall=1
meas tran ph1_early_fall when v(xdut.ph1_early)=$&half td=5.4u fall=1
meas tran ph2_early_rise when v(xdut.ph2_early)=$&half td=5.4u rise=1
meas tran ph2_early_fall when v(xdut.ph2_early)=$&half td=5.9u fall=1
meas tran ph1_early_rise when v(xdut.ph1_early)=$&half td=5.9u rise=1

* measure the C_int swap gaps at both chop flips
meas tran nor_fall when v(i_nor)=$&half td=9.9u fall=1
meas tran swp_rise when v(i_swp)=$&half td=9.9u rise=1
meas tran swp_fall when v(i_swp)=$&half td=17.9u fall=1
meas tran nor_rise when v(i_nor)=$&half td=17.9u rise=1

* measure the supply currents over cycles 2 to 25
meas tran quant_current avg i(vquant) from=2u to=26u
meas tran ctrl_current avg i(vctrl) from=2u to=26u

* count overlaps of switches that must never be on together, from cycle 2 on
* At time zero the operating point can leave the bit latch balanced, which is no overlap.
let running = time ge 2u
let overlaps = 0
if vecmax(running*v(xdut.ph1)*v(xdut.ph2)) > quarter
  echo "overlap of ph1 and ph2"
  let overlaps = overlaps + 1
end
if vecmax(running*v(xdut.ph1_early)*v(xdut.ph2_early)) > quarter
  echo "overlap of ph1_early and ph2_early"
  let overlaps = overlaps + 1
end
if vecmax(running*v(i_nor)*v(i_swp)) > quarter
  echo "overlap of i_nor and i_swp"
  let overlaps = overlaps + 1
end
if vecmax(running*v(p_vg)*v(p_inv)) > quarter
  echo "overlap of p_vg and p_inv"
  let overlaps = overlaps + 1
end
if vecmax(running*v(v_vg)*v(v_inv)) > quarter
  echo "overlap of v_vg and v_inv"
  let overlaps = overlaps + 1
end
if vecmax(running*v(v_lo)*(supply - v(v_hi_n))) > quarter
  echo "overlap of v_lo and v_hi_n"
  let overlaps = overlaps + 1
end
if vecmax(v(p_vg)*v(p_inv)) > quarter
  echo "note: p_vg and p_inv overlap before cycle 2"
end

* count extra select changes, every half cycle from cycle 2 on may hold one
echo "counting select changes"
let points = length(time)
let extra_changes = 0
let window = floor(time[1,points-1]/500n)
let moved_a = abs((v(sel_a)[1,points-1] gt half) - (v(sel_a)[0,points-2] gt half))
let moved_b = abs((v(sel_b)[1,points-1] gt half) - (v(sel_b)[0,points-2] gt half))
let w = 4
while w < 52
  let inside = window eq w
  let changes_a = mean(moved_a*inside)*length(inside)
  let changes_b = mean(moved_b*inside)*length(inside)
  if changes_a > 1
    echo "half cycle $&w: sel_a changed $&changes_a times"
    let extra_changes = extra_changes + changes_a - 1
  end
  if changes_b > 1
    echo "half cycle $&w: sel_b changed $&changes_b times"
    let extra_changes = extra_changes + changes_b - 1
  end
  let w = w + 1
end

* find the last bs transition after each rising clk edge
echo "measuring bs"
meas tran bs_last when v(bs)=$&half cross=LAST
let bs_valid = 0
let k = 2
while k < 26
  let start = k*1u
  let from = start
  let more = 1
  while more
    let crossing = -1
    if from < bs_last
      meas tran crossing when v(bs)=$&half td=$&from cross=1
    end
    if (crossing > from) & (crossing < start + 500n)
      if crossing - start > bs_valid
        let bs_valid = crossing - start
      end
      let from = crossing + 0.1n
    else
      let more = 0
    end
  end
  let k = k + 1
end

* count select changes while C_ptat's right plate floats, from cycle 2 on
* The plate counts as held only while p_vg or p_inv is above 90 % of VDD, so a
* select that moves on a switch edge counts as floating.
echo "counting select changes on a floating C_ptat"
let held = (v(p_vg) gt 0.9*supply) | (v(p_inv) gt 0.9*supply)
let floating = running[1,points-1]*(((1 - held[1,points-1]) + (1 - held[0,points-2])) gt 0)
let float_moves = floating*(moved_a + moved_b)
let steering_float_changes = mean(float_moves)*length(float_moves)
if steering_float_changes > 0
  echo "sel_a or sel_b moved $&steering_float_changes times on a floating C_ptat"
end

* check the plate order at every phase end from cycle 2 on
* A right plate switch (NMOS to vg, or to vinv, which the OTA holds at vg in ph2)
* counts as open only once its gate is down to vg, where its VGS is zero. A left
* plate switch counts as open from the first 10 % of its gate edge (v_lo below
* 90 % of VDD, v_hi_n above 10 %). Its source can sit anywhere from VSS to vbe,
* so this is its earliest possible opening, and each margin is a lower bound.
* SV4 between vbe and C_vbe is the only switch on vbe, the left plate of C_ptat,
* so it counts as the signal side of C_ptat as well.
echo "checking the plate order"
meas tran vg_level avg v(vg) from=2u to=26u
let vg_open = vg_level
let lo_open = 0.9*supply
let hi_open = 0.1*supply
let plate_order_violations = 0
let margin_vbe = 1e6
let margin_ptat = 1e6
let phase_ends = 0
let n = 5
while n < 53
  let edge = n*500n
  let limit = edge + 30n
  let last_vbe = -1
  let last_ptat = -1
  let first_signal = 1
  let first_hi = 1

  * find where the right plates open
  let level = 0
  meas tran level find v(v_vg) at=$&edge
  if level > half
    let opened = -1
    meas tran opened when v(v_vg)=$&vg_open td=$&edge fall=1
    if (opened > edge) & (opened < limit) & (opened > last_vbe)
      let last_vbe = opened
    end
    if (opened < edge) | (opened > limit)
      let last_vbe = 1
    end
  end
  let level = 0
  meas tran level find v(v_inv) at=$&edge
  if level > half
    let opened = -1
    meas tran opened when v(v_inv)=$&vg_open td=$&edge fall=1
    if (opened > edge) & (opened < limit) & (opened > last_vbe)
      let last_vbe = opened
    end
    if (opened < edge) | (opened > limit)
      let last_vbe = 1
    end
  end
  let level = 0
  meas tran level find v(p_vg) at=$&edge
  if level > half
    let opened = -1
    meas tran opened when v(p_vg)=$&vg_open td=$&edge fall=1
    if (opened > edge) & (opened < limit) & (opened > last_ptat)
      let last_ptat = opened
    end
    if (opened < edge) | (opened > limit)
      let last_ptat = 1
    end
  end
  let level = 0
  meas tran level find v(p_inv) at=$&edge
  if level > half
    let opened = -1
    meas tran opened when v(p_inv)=$&vg_open td=$&edge fall=1
    if (opened > edge) & (opened < limit) & (opened > last_ptat)
      let last_ptat = opened
    end
    if (opened < edge) | (opened > limit)
      let last_ptat = 1
    end
  end

  * find where the left plate of C_vbe leaves VSS or vbe
  let level = 1
  meas tran level find v(v_lo) at=$&edge
  if level > half
    let opened = -1
    meas tran opened when v(v_lo)=$&lo_open td=$&edge fall=1
    if (opened > edge) & (opened < limit)
      let first_signal = opened
    else
      let first_signal = -1
    end
  end
  let level = 1
  meas tran level find v(v_hi_n) at=$&edge
  if level < half
    let opened = -1
    meas tran opened when v(v_hi_n)=$&hi_open td=$&edge rise=1
    if (opened > edge) & (opened < limit)
      let first_hi = opened
    else
      let first_hi = -1
    end
    if first_hi < first_signal
      let first_signal = first_hi
    end
  end

  * compare, a missing or unfinished edge counts as a violation
  let time_ns = edge*1e9
  if (last_vbe < 0) | (last_ptat < 0) | (first_signal eq 1)
    echo "phase end at $&time_ns ns: a plate of C_vbe or C_ptat was on neither side"
    let plate_order_violations = plate_order_violations + 1
  else
    let gap_vbe = (first_signal - last_vbe)*1e9
    if gap_vbe < margin_vbe
      let margin_vbe = gap_vbe
    end
    if gap_vbe < 1
      echo "phase end at $&time_ns ns: C_vbe left plate opens $&gap_vbe ns after its right plate"
      let plate_order_violations = plate_order_violations + 1
    end
    if first_hi < 1
      let gap_ptat = (first_hi - last_ptat)*1e9
      if gap_ptat < margin_ptat
        let margin_ptat = gap_ptat
      end
      if gap_ptat < 1
        echo "phase end at $&time_ns ns: SV4 opens $&gap_ptat ns after the right plate of C_ptat"
        let plate_order_violations = plate_order_violations + 1
      end
    end
  end
  let phase_ends = phase_ends + 1
  let n = n + 1
end

* compare every select with its equation, mid ph1 and mid ph2
echo "checking selects"
linearize v(qa) v(qb) v(chop) v(rst_int) v(clk_q) v(bs) v(sel_a) v(sel_b) v(p_vg) v(p_inv)
+ v(v_vg) v(v_inv) v(v_lo) v(v_hi_n) v(i_nor) v(i_nor_n) v(i_swp) v(i_swp_n) v(rst) v(rst_n)
+ v(xdut.ph1) v(xdut.ph2)
let cyc = 1n
let half = supply/2
let wrong = 0
let checks = 0
let d = 0
let chop_previous = 0
let k = 1
while k < 26
  let i1 = (k*1u + 300n)/cyc
  let i2 = (k*1u + 800n)/cyc
  let i0 = (k*1u + 100n)/cyc
  let c = v(chop)[i1] gt half
  if v(qa)[i1] > half
    let d = 1
  end
  if v(qb)[i1] > half
    let d = 0
  end
  let b = (d + chop_previous) % 2
  let r = v(rst_int)[i1] gt half
  let chop_previous = c
  if k > 1
    let bc = (b + c) % 2
    let sel1 = (1 - b)*(1 - c)
    let sel2 = (1 - b)*c
    let want = vector(37)
    let got = vector(37)
    let want[0] = 1
    let got[0] = v(xdut.ph1)[i1]
    let want[1] = 0
    let got[1] = v(xdut.ph2)[i1]
    let want[2] = 1
    let got[2] = v(clk_q)[i1]
    let want[3] = b
    let got[3] = v(bs)[i0]
    let want[4] = b
    let got[4] = v(bs)[i2]
    let want[5] = 1
    let got[5] = v(p_vg)[i1]
    let want[6] = 0
    let got[6] = v(p_inv)[i1]
    let want[7] = 1
    let got[7] = v(v_vg)[i1]
    let want[8] = 0
    let got[8] = v(v_inv)[i1]
    let want[9] = 1 - c
    let got[9] = v(v_lo)[i1]
    let want[10] = 1 - c
    let got[10] = v(v_hi_n)[i1]
    let want[11] = 1 - c
    let got[11] = v(i_nor)[i1]
    let want[12] = c
    let got[12] = v(i_nor_n)[i1]
    let want[13] = c
    let got[13] = v(i_swp)[i1]
    let want[14] = 1 - c
    let got[14] = v(i_swp_n)[i1]
    let want[15] = r
    let got[15] = v(rst)[i1]
    let want[16] = 1 - r
    let got[16] = v(rst_n)[i1]
    let want[17] = sel1
    let got[17] = v(sel_a)[i1]
    let want[18] = 1 - sel1
    let got[18] = v(sel_b)[i1]
    let want[19] = 0
    let got[19] = v(xdut.ph1)[i2]
    let want[20] = 1
    let got[20] = v(xdut.ph2)[i2]
    let want[21] = 0
    let got[21] = v(clk_q)[i2]
    let want[22] = b
    let got[22] = v(p_vg)[i2]
    let want[23] = 1 - b
    let got[23] = v(p_inv)[i2]
    let want[24] = 1 - b
    let got[24] = v(v_vg)[i2]
    let want[25] = b
    let got[25] = v(v_inv)[i2]
    let want[26] = 1 - bc
    let got[26] = v(v_lo)[i2]
    let want[27] = 1 - bc
    let got[27] = v(v_hi_n)[i2]
    let want[28] = 1 - c
    let got[28] = v(i_nor)[i2]
    let want[29] = c
    let got[29] = v(i_nor_n)[i2]
    let want[30] = c
    let got[30] = v(i_swp)[i2]
    let want[31] = 1 - c
    let got[31] = v(i_swp_n)[i2]
    let want[32] = 0
    let got[32] = v(rst)[i2]
    let want[33] = 1
    let got[33] = v(rst_n)[i2]
    let want[34] = sel2
    let got[34] = v(sel_a)[i2]
    let want[35] = 1 - sel2
    let got[35] = v(sel_b)[i2]
    let want[36] = b
    let got[36] = v(bs)[i1]
    let j = 0
    while j < 37
      let level = got[j]/supply
      let good = ((want[j] eq 1) & (level gt 0.9)) | ((want[j] eq 0) & (level lt 0.1))
      if good = 0
        let expected = want[j]
        echo "cycle $&k check $&j: want $&expected, got $&level of VDD"
        let wrong = wrong + 1
      end
      let checks = checks + 1
      let j = j + 1
    end
  end
  let k = k + 1
end

* report
setplot tran1
let gap_ph1_ph2_ns = (ph2_rise - ph1_fall)*1e9
let gap_ph2_ph1_ns = (ph1_rise - ph2_fall)*1e9
let ph1_after_clk_ns = (ph1_rise - clk_rise)*1e9
let clk_q_after_ph2_ns = (clk_q_rise - ph2_fall)*1e9
let clk_q_fall_after_ph1_ns = (clk_q_fall - ph1_fall)*1e9
let gap_swap_to_ns = (swp_rise - nor_fall)*1e9
let gap_swap_back_ns = (nor_rise - swp_fall)*1e9
let bs_valid_ns = bs_valid*1e9
let wrong_selects = tran2.wrong + overlaps
echo "gap_ph1_ph2_ns = $&gap_ph1_ph2_ns"
echo "gap_ph2_ph1_ns = $&gap_ph2_ph1_ns"
echo "ph1_after_clk_ns = $&ph1_after_clk_ns"
echo "clk_q_after_ph2_ns = $&clk_q_after_ph2_ns"
echo "clk_q_fall_after_ph1_ns = $&clk_q_fall_after_ph1_ns"
echo "gap_swap_to_ns = $&gap_swap_to_ns"
echo "gap_swap_back_ns = $&gap_swap_back_ns"
echo "bs_valid_ns = $&bs_valid_ns"
let gap_early_ph1_ph2_ns = (ph2_early_rise - ph1_early_fall)*1e9
let gap_early_ph2_ph1_ns = (ph1_early_rise - ph2_early_fall)*1e9
echo "gap_early_ph1_ph2_ns = $&gap_early_ph1_ph2_ns"
echo "gap_early_ph2_ph1_ns = $&gap_early_ph2_ph1_ns"
echo "vg_level = $&tran1.vg_level"
echo "phase_ends = $&tran1.phase_ends"
echo "plate_order_margin_vbe_ns = $&tran1.margin_vbe"
echo "plate_order_margin_ptat_ns = $&tran1.margin_ptat"
echo "plate_order_violations = $&tran1.plate_order_violations"
echo "steering_float_changes = $&tran1.steering_float_changes"
echo "select_checks = $&tran2.checks"
echo "wrong_selects = $&wrong_selects"
echo "overlaps = $&overlaps"
echo "select_extra_changes = $&tran1.extra_changes"
let quant_ua = -1e6*quant_current
let ctrl_ua = -1e6*ctrl_current
echo "quant_ua = $&quant_ua"
echo "ctrl_ua = $&ctrl_ua"
.endc
.end
