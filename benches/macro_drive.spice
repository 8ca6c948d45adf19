* hatsense bench drivers

* Drive clk, rst_int and chop like the decimation logic would: rst_int high
* in cycle 0 only, chop high from cycle half on, both 0.5 ns after the
* rising clk edge. Each source has 1 ns edges and 1 kOhm of kit rppd, and
* reaches its pin through two kit inverters.
.subckt macro_drive VDD VSS clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 half=100
vclk clk_src VSS PULSE(0 {vdd} 0 1n 1n 499n 1u)
vrst rst_src VSS PULSE(0 {vdd} 0.5n 1n 1n 999n 1)
vchop chop_src VSS PULSE(0 {vdd} {half*1u+0.5n} 1n 1n 1 2)

xrclk clk_src clk_r VSS rppd w=0.5u l=1.8u m=1 b=0
xrrst rst_src rst_r VSS rppd w=0.5u l=1.8u m=1 b=0
xrchop chop_src chop_r VSS rppd w=0.5u l=1.8u m=1 b=0

xclk1 clk_b clk_r VDD VSS sg13g2_inv_1
xclk2 clk clk_b VDD VSS sg13g2_inv_2
xrst1 rst_b rst_r VDD VSS sg13g2_inv_1
xrst2 rst_int rst_b VDD VSS sg13g2_inv_1
xchop1 chop_b chop_r VDD VSS sg13g2_inv_1
xchop2 chop chop_b VDD VSS sg13g2_inv_1

* trim code 32, tie cells
xtie5 trim5 VDD VSS sg13g2_tiehi
xtie4 trim4 VDD VSS sg13g2_tielo
xtie3 trim3 VDD VSS sg13g2_tielo
xtie2 trim2 VDD VSS sg13g2_tielo
xtie1 trim1 VDD VSS sg13g2_tielo
xtie0 trim0 VDD VSS sg13g2_tielo
.ends macro_drive
