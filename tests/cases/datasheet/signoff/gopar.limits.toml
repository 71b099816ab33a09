kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfac = 1.0, cfac = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 110
params = {rfac = 1.15, cfac = 1.10}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -20
params = {rfac = 0.85, cfac = 0.90}

[[spec]]
name = "lane_errors"
figure = "lane.errors"
max = 0
unit = "errors"
about = "schematic: the transistor lane"

[[spec]]
name = "lane_energy"
figure = "lane.energy_pj_bit"
max = 0.6
corners = ["tt"]
reason = "typical alone"
unit = "pJ/bit"
about = "schematic: supply energy of every lane block"

[[spec]]
name = "lock"
figure = "model.lock_us"
max = 40
unit = "us"
about = "model: blind lock from cold"

[[spec]]
name = "margin"
figure = "model.margin_ui"
min = 0.2
unit = "UI"
about = "model: timing margin"

[[spec]]
name = "margin_stretch"
figure = "model.margin_stretch_ui"
min = 0.1
stretch = true
unit = "UI"
about = "model: timing margin over a longer cable"
