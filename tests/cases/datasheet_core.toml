[[bench]]
name = "core"
deck = "benches/core.sp"

[[spec]]
name = "core_flatness"
figure = "core.flat_dev_pct"
max = 8
unit = "%"
