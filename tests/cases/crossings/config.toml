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
