kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "gain"
figure = "gain.gain_mv_per_fc"
min = 4.0
max = 6.0
unit = "mV/fC"
at = {cdet = ["5p", "10p"]}
about = "Charge gain"

[[spec]]
name = "tail"
figure = "tail.tail_pct"
max = 2.0
unit = "%"
about = "Tail"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.8
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "Power"

[[spec]]
name = "width"
figure = "model.width_fc"
max = 0.3
unit = "fC"
stretch = true
about = "S-curve width"

[[spec]]
name = "area"
figure = "core.area_um2"
unit = "um2"
stretch = true
about = "Core area"
