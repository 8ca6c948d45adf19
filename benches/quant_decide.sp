quant_decide: DTMOS quantizer decisions and input-well forward bias
.include build/hs_bias.spice

* supply and bias
vsup VDD 0 {vdd}
xbias VDD 0 vg vq vbp vbn hs_bias
* bias line across the macro, wire load (estimate)
cbias vbp VDD 100f

* clock, 1 MHz, rising at 0.5 us of every cycle
vclk clk_src 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
xclk1 clk_b clk_src VDD 0 sg13g2_inv_1
xclk2 clk_q clk_b VDD 0 sg13g2_inv_1

* common mode, two cycles a step: 0.3 V to the rail, then 0.2 V
vcm cm 0 pwl(0 0.5 2.02u 0.5 2.022u {min(0.3,vdd)}
+ 4.02u {min(0.3,vdd)} 4.022u {min(0.4,vdd)} 6.02u {min(0.4,vdd)} 6.022u {min(0.5,vdd)}
+ 8.02u {min(0.5,vdd)} 8.022u {min(0.6,vdd)} 10.02u {min(0.6,vdd)} 10.022u {min(0.7,vdd)}
+ 12.02u {min(0.7,vdd)} 12.022u {min(0.8,vdd)} 14.02u {min(0.8,vdd)} 14.022u {min(0.9,vdd)}
+ 16.02u {min(0.9,vdd)} 16.022u {min(1.0,vdd)} 18.02u {min(1.0,vdd)} 18.022u {min(1.1,vdd)}
+ 20.02u {min(1.1,vdd)} 20.022u {min(1.2,vdd)} 22.02u {min(1.2,vdd)} 22.022u {min(1.3,vdd)}
+ 24.02u {min(1.3,vdd)} 24.022u {vdd} 26.02u {vdd} 26.022u 0.2)

* differential, +5 mV in even cycles and -5 mV in odd ones
vdp inp_src cm pulse(-2.5m 2.5m 20n 2n 2n 998n 2u)
vdn inn_src cm pulse(2.5m -2.5m 20n 2n 2n 998n 2u)

* source impedance, 20 kOhm rppd and wire load (estimate)
xrp inp_src inp 0 rppd w=0.5u l=38.5u m=1 b=0
xrn inn_src inn 0 rppd w=0.5u l=38.5u m=1 b=0
cwp inp 0 20f
cwn inn 0 20f

xdut VDD 0 vbp inp inn clk_q qa qb hs_quant

* load, the NOR SR latch of hs_ctrl
xsr1 d d_n qb VDD 0 sg13g2_nor2_1
xsr2 d_n d qa VDD 0 sg13g2_nor2_1

* Tight abstol and vntol keep the -40 C runs from stopping on vbp with 'timestep too small'.
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.csparam supply={vdd}
.control
save v(qa) v(qb) v(inp) v(inn) v(xdut.tail) v(xdut.dp) v(xdut.dn) i(vsup)
tran 5n 30u

* stop on a transient that ended early
let end_time = time[length(time) - 1]
let complete = end_time ge 30u*0.999
if complete
  echo "transient complete"
else
  echo "transient stopped early"
  quit 1
end

* forward bias of every p+ terminal against its own well, common modes 0.3 V to the rail
let inside = (time gt 2.1u) * (time lt 26u)
let outside = -10*(1 - inside)
let worst_tail_p = vecmax((v(xdut.tail) - v(inp))*inside + outside)
let worst_tail_n = vecmax((v(xdut.tail) - v(inn))*inside + outside)
let worst_drain_p = vecmax((v(xdut.dp) - v(inp))*inside + outside)
let worst_drain_n = vecmax((v(xdut.dn) - v(inn))*inside + outside)
let worst = worst_tail_p
if worst_tail_n > worst
  let worst = worst_tail_n
end
if worst_drain_p > worst
  let worst = worst_drain_p
end
if worst_drain_n > worst
  let worst = worst_drain_n
end
let forward_bias_mv = 1000*worst
echo "forward_bias_mv = $&forward_bias_mv"

* decisions 200 ns after clk_q rises
linearize v(qa) v(qb)
let high = 0.9*supply
let low = 0.1*supply
let wrong = 0
let wrong_low = 0
let k = 2
while k < 30
  let index = k*200 + 140
  let qa_k = v(qa)[index]
  let qb_k = v(qb)[index]
  let even = (k % 2) eq 0
  let right = 0
  if even
    if (qa_k > high) & (qb_k < low)
      let right = 1
    end
  else
    if (qb_k > high) & (qa_k < low)
      let right = 1
    end
  end
  if right = 0
    echo "cycle $&k wrong: qa $&qa_k qb $&qb_k"
    if k < 26
      let wrong = wrong + 1
    else
      let wrong_low = wrong_low + 1
    end
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong"
echo "wrong_decisions_low_cm = $&wrong_low"
.endc
.end
