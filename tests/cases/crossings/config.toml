include = "limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vdd33 = 3.135}

[[corner]]
name = "warm"
process = "ss"
vdd = 1.2
temp = 27
params = {vdd33 = 3.3}

[[corner]]
name = "mild"
process = "ff"
vdd = 1.2
temp = 27
params = {vdd33 = 3.3}

[[corner]]
name = "dry"
process = "tt"
vdd = 1.2
temp = 27
params = {vdd33 = 3.3}

[[spec]]
name = "lead"
figure = "demo.lead_ps"
min = 50
