Front-end bipolars stall the transient
======================================

The first 25-cycle supply run of the whole macro at tt stopped at 8 us with
"Timestep too small" in QB, and a later run stopped at 10 ns in QA. Both
failures sat in the npn13G2 self-heating network, whose thermal node has to
follow every step of the steered current.

Self-heating is now off in QA and QB (``selft=0`` through the instance's
format string). At 8 units it would warm QA by about 70 mK, which moves
delta-VBE by about 0.2 %. The real-number model must carry that term.
