kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 125

[[bench]]
name = "amp"
deck = "amp.sp"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 55
unit = "dB"
about = "open-loop gain, lowest of hold | reset"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 3
unit = "mV"

[[spec]]
name = "swing"
figure = "amp.swing_v"
min = 0.8
unit = "V"
stretch = true
about = "output swing"
