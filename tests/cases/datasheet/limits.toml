kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "error"
figure = "trimmed.iout_err_pct"
max = 5
unit = "%"
at = {vdd = [1.08, 1.32]}
about = "worst |I - 20 uA| / 20 uA, after the trim"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
about = "phase margin"

[[spec]]
name = "error_stretch"
figure = "trimmed.iout_err_pct"
max = 2
unit = "%"
stretch = true
about = "stretch bar of the error"
