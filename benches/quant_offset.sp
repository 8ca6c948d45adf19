quant_offset: input-referred offset of the DTMOS quantizer

* supply and bias
vsup VDD 0 {vdd}
xbias VDD 0 vg vq vbp vbn hs_bias
* bias line across the macro, wire load (estimate)
cbias vbp VDD 100f

* clock, 1 MHz, rising at 0.5 us of every cycle
vclk clk_src 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
xclk1 clk_b clk_src VDD 0 sg13g2_inv_1
xclk2 clk_q clk_b VDD 0 sg13g2_inv_1

* differential ramp of 2 mV a cycle, -60 mV at 2 us to +60 mV at 62 us, common mode 0.5 V
vcm cm 0 0.5
vdp inp_src cm pwl(0 -30m 2u -30m 62u 30m)
vdn inn_src cm pwl(0 30m 2u 30m 62u -30m)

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
save v(qa) v(qb)
tran 5n 63u

* stop on a transient that ended early
let end_time = time[length(time) - 1]
let complete = end_time ge 63u*0.999
if complete
  echo "transient complete"
else
  echo "transient stopped early"
  quit 1
end
linearize v(qa) v(qb)

* find the first cycle that decides inp above inn
let high = 0.9*supply
let low = 0.1*supply
let first = -1
let flips = 0
let bad = 0
let last = 0
let k = 2
while k < 62
  let index = k*200 + 140
  let qa_k = v(qa)[index]
  let qb_k = v(qb)[index]
  let now = -1
  if (qa_k > high) & (qb_k < low)
    let now = 1
  end
  if (qb_k > high) & (qa_k < low)
    let now = 0
  end
  if now < 0
    echo "cycle $&k undecided: qa $&qa_k qb $&qb_k"
    let bad = bad + 1
  else
    if (k > 2) & (now <> last)
      let flips = flips + 1
      let first = k
    end
    let last = now
  end
  let k = k + 1
end

* report the input midway between the two cycles around the flip
* The input at the clk_q edge of cycle k is 2k - 63 mV.
if (bad = 0) & (flips = 1)
  let offset_mv = 2*first - 64
  echo "offset_mv = $&offset_mv"
else
  echo "no single flip: $&flips flips, $&bad undecided cycles"
end
.endc
.end
