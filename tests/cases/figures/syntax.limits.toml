# Limits with an unterminated string in the second corner
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold
process = "ss"
vdd = 1.14
temp = 0
res = "high"
cap = "high"
