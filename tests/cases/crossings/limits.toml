[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 55
unit = "dB"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 3
unit = "mV"

[[spec]]
name = "ratio"
figure = "amp.ratio_pct"
max = 0.6
samples = 30
statistic = "sigma"

[[spec]]
name = "other"
figure = "filter.gain_db"
min = 10
