# hatsense temperature sensor

hatsense is an on-die temperature sensor for a power-management chip on IHP
SG13G2. It turns VBE and delta-VBE of an npn13G2 transistor into a 13-bit
temperature code with a first-order charge-balancing incremental delta-sigma
converter. A coarse conversion of 512 clock cycles serves thermal shutdown
and foldback, and a fine conversion of 4096 cycles serves telemetry. The IP
runs from 1.08 V to 1.32 V and from -40 C to 125 C on a 1 MHz clock, and a
static 6-bit word applies a one-point trim.

The IP has two parts. The analog macro hatsense contains the bias, the
bipolar front end, the switched-capacitor integrator, a DTMOS body-input
quantizer and the phase logic, and puts out one bit a cycle. The decimation
logic hs_decim sequences the conversions and counts the bits.

## Pins

| Pin | Part | Direction | Function |
| --- | --- | --- | --- |
| VDD, VSS | hatsense | supply | 1.08 V to 1.32 V |
| clk | both | input | 1 MHz clock. ph1 is clk high, ph2 is clk low |
| trim[5:0] | hatsense | input | Static one-point trim word. Code 32 is nominal |
| rst_n | hs_decim | input | Reset, active low, asynchronous. Release it in step with clk |
| conv | hs_decim | input | Conversions run back to back while conv is high |
| range | hs_decim | input | 0 for coarse (512 cycles), 1 for fine (4096 cycles) |
| code[12:0] | hs_decim | output | Result of the last conversion, 4096 times the density of ones |
| done | hs_decim | output | High for one cycle at the end of every conversion |
| rst_int, chop, bs | between the parts | internal | Integrator reset request, chop sign, and bitstream |

## Operation

Hold rst_n low while the supply comes up, then release it with conv high.
hs_decim waits 64 clock cycles, so that the bias and the front end have
settled, and then starts the first conversion. Each conversion runs N cycles
(512 or 4096, from range as sampled at the conversion's first cycle). At the
end, code is loaded and done is high for one cycle. With conv still high the
next conversion starts on the same edge, so done pulses every N cycles, also
when the code does not change. You can change range at any time. It takes
effect from the next conversion.

| Cycle of a conversion | rst_int | chop | What happens |
| --- | --- | --- | --- |
| 0 | 1 | 0 | The integrator is reset in ph1, and the cycle's charge is integrated in ph2 |
| 1 to N/2 - 1 | 0 | 0 | One bit a cycle |
| N/2 to N - 1 | 0 | 1 | The integrator capacitor is swapped in ph1 of cycle N/2, and every charge changes sign |
| end of N - 1 | | | code is loaded, done is high for one cycle |

A coarse count is shifted left by three bits, so a coarse and a fine
conversion of the same temperature give the same code to within 8. The
chopping at N/2 cancels the OTA offset and the switch charge injection to
first order.

## Transfer function

    T [C] = A * code / 4096 + B,    A = 769.26 C,    B = -269.60 C

A and B are one straight-line fit for every part, made on the typical
corner's model at trim code 32 over -40 C to 125 C (`make transfer`, model).
The fit leaves at most 0.43 C of curvature, and -0.21 C at 27 C. One count
of a fine conversion is 0.19 C, and one count of a coarse conversion is
1.5 C.

## One-point trim

The trim scales the current of the bipolar front end in 64 steps of 2.5 %,
which moves VBE by a PTAT amount and the reading by about -0.191 C a code.
Trim each part once, with the die held at 27 C:

1. Set trim[5:0] to 32 and range to 1 (fine).
2. Hold the die at 27 C and run four fine conversions back to back. Take the
   mean C of their four codes.
3. Compute the reading R = A * C / 4096 + B.
4. Compute the new trim code as 32 + round((26.76 - R) / -0.191), and limit
   it to 0 to 63. The target 26.76 C is the typical part's reading at 27 C
   (code 1578), not 27.0 C, so the trim keeps the straight-line fit intact.
5. Store the code and apply it to trim[5:0] from then on.

The noise of one fine conversion is about half a count, so a single
conversion can land a code away from the mean, and the mean of four resolves
about a quarter of a count (0.05 C). The accuracy figures below assume that
the die is within 0.1 C of 27 C during the trim. Every 0.1 C of die error
moves the trimmed reading by about 0.1 C at 27 C and 0.18 C at 125 C.

With the trim applied, use the same A and B at every temperature.

## Electrical characteristics

Figures are from the sign-off run of `.ci/run` on a clean clone of commit
4490c34. Each says where it comes from: model (the real-number model with
parameters fitted to block simulations at that corner), schematic, or
extracted (hs_quant and hs_ota as drawn and extracted, the other blocks as
schematics). The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C) and fast_hot (ff, 1.32 V, 125 C). Mismatch rows use 30 fixed-seed
samples at tt.

| Parameter | Limit | tt | slow_cold | fast_hot | Source |
| --- | --- | --- | --- | --- | --- |
| Fine error after the one-point trim, -40 C to 125 C, 4096 cycles, worst of 30 noise seeds and a die 0.1 C off | at most 2.5 C | 0.80 C | 1.05 C | 0.77 C | model |
| Fine resolution | at most 0.2 C rms | 0.108 C | 0.107 C | 0.104 C | model, noise estimated |
| Coarse error after the same trim, 512 cycles, 0.25 C grid | at most 5 C | 1.78 C | 2.26 C | 1.78 C | model |
| Clock cycles of a coarse conversion | at most 512 | 512 | 512 | 512 | hs_decim in Icarus |
| Model against transistors, count over 200 cycles | at most 3 | 0 | 0 | 0 | model and extracted |
| Model against transistors, residue-corrected count over 200 cycles | at most 0.05 | 0.011 | 0.043 | 0.008 | model and extracted |
| Supply current at 1.2 V, 27 C, converting | at most 40 uA | 39.64 uA | - | - | extracted |
| Reading's change with the supply, 1.08 V to 1.32 V, 27 C | at most 1 C/V | 0.31 C/V | - | - | schematic, through the model's equation |
| Count error of a 200-cycle conversion against 200 mu | at most 3 | 0.11 | 0.58 | 0.03 | extracted |
| Smallest rise of the count from -40 C to 125 C (60 cycles, five temperatures) | at least 1 | 3 | - | - | extracted |
| Trim step, smallest to largest of the 64 codes | 2.0 % to 3.0 % | 2.31 % to 2.77 % | 2.27 % to 2.84 % | 2.14 % to 2.74 % | schematic |
| Trim law, largest deviation from 1.025^(code - 32) | at most 1 % | 0.54 % | 0.49 % | 0.75 % | schematic |
| Quantizer, wrong decisions of 5 mV, common mode 0.3 V to VDD, 1.08 V, -40 C and 125 C | 0 | 0 | 0 | 0 | extracted |
| Quantizer, wrong decisions at 0.2 V common mode | 0 | 0 | 0 | 0 | extracted |
| Quantizer, forward bias of the input wells | at most 400 mV | 135 mV | 172 mV | 96 mV | extracted |
| Quantizer offset, sigma | at most 20 mV | 8.52 mV | - | - | extracted, 30 samples |
| 1:p current ratio error, sigma, 1.08 V, -40 C | at most 0.6 % | 0.357 % | - | - | schematic, 30 samples |
| OTA DC gain, lowest of three configurations | at least 55 dB | 68.9 dB | 70.7 dB | 64.9 dB | extracted |
| OTA phase margin, lowest of three configurations | at least 55 deg | 58.5 deg | 60.4 deg | 56.2 deg | extracted |
| OTA offset, 3 sigma | at most 3 mV | 1.87 mV | - | - | extracted, 30 samples |
| Bias start-up from an all-zero state | at most 20 us | 0.114 us | 0.271 us | 0.141 us | schematic |
| OTA-side plate switches open before the signal-side ones, smallest lead | more than 0 ns | 1.87 ns | 2.87 ns | 1.63 ns | schematic hs_ctrl |
| hs_decim setup and hold slack at 1 MHz, slow and fast Liberty, 5 % derate | at least 0 ns | 299.0 ns and 0.128 ns | - | - | routed |
| hs_decim supply current at 1.2 V | - | 3.4 uA | - | - | estimate from the flow's power report |

The trim procedure chose codes 31 to 33 at tt, 28 to 30 at slow_cold and 37
to 39 at fast_hot over the 30 noise seeds and the two die errors. The
resolution is the quantization floor of 0.054 C combined with the spread of
30 conversions at 27 C with seeded noise, 0.093 C, 0.092 C and 0.089 C.
The supply figure is at tt; the same bench gave 0.11 C/V at slow_cold and
0.93 C/V at fast_hot in the runs of the trim's design notes (schematic).

The noise of a clocked circuit cannot be simulated in ngspice, so the noise
in the resolution row is an estimate from .noise runs of the front end, the
OTA and the vg reference, with kT/C of the sampling capacitors. The logic's
current is an estimate from the flow's power report at the typical Liberty
corner with default switching activity, quoted apart from the macro's
supply current.

## Curves

Error after trim against temperature at each corner, at the chosen trim code
with the worst error, on a 1 C grid for fine and a 0.25 C grid for coarse
conversions (model, the sign-off run above). The dashed lines are the
specification's limits.

![Error after trim](datasheet_error.png)

Density of ones against temperature at tt (transistors, mod_sweep in the
sign-off run above, 60 cycles a temperature). The line is the density that
the same run's VBE and delta-VBE give, and the dots are the counted density.

![Density](datasheet_mu.png)

Loop gain of the integrator OTA in its three configurations at tt (hs_ota
extracted, ota_loop in the sign-off run above).

![OTA loop gain](datasheet_ota_loop.png)

Supply current of the macro over three converting cycles at tt (supply in
the sign-off run above). The spikes are the clock edges.

![Supply current](datasheet_supply.png)

## Layout

hs_quant, the quantizer, with each input PMOS half in its own n-well in an
A B B A order, and hs_ota, the integrator OTA, with its input pair common
centroid.

![hs_quant](hs_quant_layout.png)

![hs_ota](hs_ota_layout.png)

## Known limits

- hs_decim leaves the global density rules of the kit's DRC deck to the
  chip's fill (9 rules miss on the block alone).
- The bias error of a part can use most of the trim range. At the crossed
  corner of fast bipolars and slow resistors, a part with both the 1:p
  ratio and the bias current at 3 sigma needs code 63 (doc/model_checks.rst).
- A cycle of the whole macro takes about 5 s of CPU time in ngspice, so the
  sign-off takes longer than the 30 minutes and 200 CPU-minutes it aims at.
- At tt the trim leaves a part slightly worse than untrimmed (0.80 C against
  0.54 C), because the trim's noise and the die error move the code by one.
