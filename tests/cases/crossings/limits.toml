# Rows of a made-up bench for the crossings table's tests
kind = "models"
kit = "nokit"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vdd33 = 3.135}

[[spec]]
name = "band"
figure = "demo.band_mhz"
min = 1.6
max = 2.4

[[spec]]
name = "spur"
figure = "demo.spur_dbc"
max = -40

[[spec]]
name = "spur_stretch"
figure = "demo.spur_dbc"
max = -45
stretch = true

[[spec]]
name = "spur_mismatch"
figure = "demo.spur_dbc"
max = -60
samples = 5

[[spec]]
name = "power"
figure = "demo.power_mw"
max = 1
corners = ["tt"]
