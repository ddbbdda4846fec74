include = "signoff/demo.limits.toml"

[[bench]]
name = "capture"
deck = "capture.sp"

[[spec]]
name = "current"
figure = "sleep.supply_na"
max = 100
unit = "nA"
stretch = true
