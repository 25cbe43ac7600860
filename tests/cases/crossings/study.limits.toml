# Limits of the crossing study cases

[[corner]]
name = "tt"
process = "tt"
vdd = 1.7
temp = 37

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.5
temp = -20
res = "low"
cap = "low"

[[spec]]
name = "iq_crossings"
figure = "dc.iq_ua"
corners = ["ss_cold"]
max = 10
unit = "uA"
at = {iload = ["0"]}

[[spec]]
name = "vout_dc_crossings"
figure = "dc.vout_abs_error_mv"
corners = ["ss_cold"]
max = 5
unit = "mV"
at = {iload = ["0", "4m"]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
corners = ["tt"]
min = 45
unit = "deg"
at = {iload = ["10u", "4m"]}

[[spec]]
name = "phase_margin_no_load"
figure = "loop.pm_deg"
corners = ["tt"]
min = 45
unit = "deg"
at = {iload = ["0"]}
stretch = true

[[spec]]
name = "mc_3sigma"
figure = "dc.vout_error_mv"
corners = ["tt"]
max = 15
samples = 40
statistic = "3sigma"

[[spec]]
name = "area"
figure = "ldo.area_um2"
max = 40000

[[spec]]
name = "rest_step_droop"
figure = "rest_step.droop_mv"
max = 400
