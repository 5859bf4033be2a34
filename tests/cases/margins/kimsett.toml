[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "ring_low"
figure = "ring.f_low_ghz"
max = 2.4
unit = "GHz"
at = {temp = [-40, 105]}

[[spec]]
name = "ring_high"
figure = "ring.f_high_ghz"
min = 3.6
unit = "GHz"
at = {temp = [-40, 105]}

[[spec]]
name = "quadrature_spacing"
figure = "ring_mismatch.spacing_error_ps"
max = 4
unit = "ps"

[[spec]]
name = "ramp_loss_of_lock"
figure = "model.ramp_lol_count"
max = 0

[[spec]]
name = "divider_margin"
figure = "divider.divider_margin_pct"
min = 25
unit = "%"

[[spec]]
name = "ring_startup"
figure = "ring_startup.startup_f_ghz"
min = 2.0
unit = "GHz"
at = {temp = [-40, 105]}
