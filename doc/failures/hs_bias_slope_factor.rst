Slope factor read wrong at fast_hot in bias_startup
===================================================

The first bias_startup read the subthreshold slope factor from two diode-connected copies of the 1x core PMOS at 30 nA and 90 nA. At fast_hot it printed n_slope = 0.87, and start_us was withheld because the core looked 55 % above its design value.

At 125 C on the fast corner those copies sit near 0 V of VSG, so a diode has less than 3 VT across its drain and the current depends on VSD as well as on VSG. Each copy now has its drain held 0.3 V below its gate by a bench source. The slope factor reads 1.30 at fast_hot, 1.23 at tt and 1.21 at slow_cold.
