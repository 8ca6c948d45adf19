Decimation and range logic
==========================

hs_decim runs the conversions of hatsense. It sequences the integrator reset
and the chopping of hs_ctrl, counts the ones of the bitstream over a
conversion of 512 or 4096 clock cycles, and presents the count as a 13-bit
code. It is synthesised from rtl/hs_decim.sv with the standard cells of the
kit and runs from the same 1 MHz clock as the rest of the macro.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Conversion clock, 1 MHz. ph1 is clk high, ph2 is clk low.
   * - rst_n
     - input
     - Asynchronous reset, active low. It clears every register and output.
   * - conv
     - input
     - While high, conversions run back to back.
   * - range
     - input
     - Length of the next conversion: 0 for coarse (512 cycles), 1 for fine (4096 cycles).
   * - bs
     - input
     - Bitstream from hs_ctrl, sampled on the falling clk edge.
   * - rst_int
     - output
     - High during cycle 0 of every conversion. hs_ctrl closes the integrator reset switch only in ph1 of that cycle.
   * - chop
     - output
     - Low in the first half of a conversion and high from cycle N/2 on.
   * - code[12:0]
     - output
     - Result of the last conversion, 4096 times the density of ones at both ranges.
   * - done
     - output
     - High for one cycle after the last cycle of every conversion.

Conversion timing
-----------------

A conversion of N cycles starts at a rising clk edge at which conv is high.
That edge begins cycle 0, and range is sampled there and held until the
conversion ends, so you can change range at any time and it takes effect
from the next conversion. rst_int and chop change only just after a rising
edge. bs is taken on every falling edge, in the middle of ph2, when hs_ctrl
holds it stable, so each of the N cycles contributes exactly one bit.

.. list-table::
   :header-rows: 1

   * - Cycle of the conversion
     - rst_int
     - chop
     - done
   * - 0
     - 1
     - 0
     - 1 if a conversion ended at the start of this cycle, else 0
   * - 1 to N/2 − 1
     - 0
     - 0
     - 0
   * - N/2 to N − 1
     - 0
     - 1
     - 0

The rising edge that ends cycle N − 1 loads code and raises done for one
cycle. If conv is still high, the same edge starts cycle 0 of the next
conversion, so done pulses exactly N cycles apart and the range of the new
conversion is the one present at that edge. A coarse count is shifted left
by three bits, so a coarse and a fine conversion of the same input give the
same code to within the coarse resolution of 8. done pulses at the end of
every conversion, also when the code does not change, so you can use it as
the strobe of every new result. If conv falls during a conversion, that
conversion still completes, and no new one starts until conv is high again.
code holds its value until the next done.

Start-up wait
-------------

After rst_n is released, hs_decim waits 64 clock cycles before it starts the
first conversion, so the bias and the front end have settled. With conv
high, rst_int rises at the 65th rising clk edge after the release. With conv
low, the first conversion starts at the first rising edge with conv high
after that wait. Until then every output is low.

Verification
------------

The testbench rtl/hs_decim_tb.sv runs hs_decim around the real-number model
of the macro in Icarus and checks it against a reference sequence of its
own. It compares every code with its own count of the model's bits over the
same cycles at -20 C and 100 C on both ranges, checks the edge times of
every output, the 64-cycle wait, done pulses 512 cycles apart when the code
repeats, range changes before and after half of a conversion, and a reset
during a conversion. To catch a bit that is taken on the wrong edge, the
testbench presents bs to hs_decim only around the falling edge and inverts
it elsewhere. benches/logic_bench.py compiles and runs it and prints the
number of failed checks and of unknown output samples after reset.

benches/logic_flow.py takes hs_decim through the kit's stock OpenROAD flow
(flow/config.mk and flow/constraint.sdc) with a 5 % derate on cells and
nets, and times the routed layout at the slow and fast Liberty corners one
at a time. It also runs the kit's DRC deck on the final GDS. The deck's
global density rules judge a whole chip after its fill, so they are run and
printed apart from the other rules.

Results
-------

Figures from `signoff sim` of logic_bench and logic_flow at tt, outside CI,
on the RTL of this page. logic_bench simulates the RTL around the model with
the typical corner's fitted parameters (model/typical_params.txt, written by
make transfer). The first runs used a hand-made parameter file of the
model's tests and gave the same figures. logic_flow times the routed layout with
the parasitics that the flow extracts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Failed checks of logic_bench
     - 0
   * - Unknown output samples after reset
     - 0
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - 299.0 ns
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - 0.128 ns (fast)
   * - Violations of the detailed router and of the kit's layer rules
     - 0
   * - Global density rules missed by the block alone
     - 9
   * - Cells besides fill
     - 319
   * - Power estimate at the typical Liberty corner
     - 4.0 uW, 3.4 uA at 1.2 V

The power estimate uses OpenSTA's default switching activity on the inputs
and is quoted apart from the supply current of the analog macro. Most of it
is the internal power of the flip-flops at each clock edge.
