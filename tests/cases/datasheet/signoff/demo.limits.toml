kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "error"
figure = "capture.error_mv"
max = 5
unit = "mV"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {temp = [-40, 85]}

[[spec]]
name = "drift"
figure = "droop.rate_uv_per_us"
min = -100
max = 100
unit = "uV/us"
at = {temp = 85}

[[spec]]
name = "spread"
figure = "offset.offset_mv"
max = 4
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["fast"]
reason = "test"
