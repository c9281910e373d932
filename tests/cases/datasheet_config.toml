include = "datasheet_limits.toml"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "ea"
deck = "benches/ea.sp"

[[bench]]
name = "testblk"
deck = "benches/testblk.sp"

[[bench]]
name = "model"
command = "python3 model/model_bench.py"

[[bench]]
name = "rtl"
command = "python3 tb/run_rtl.py"

[[spec]]
name = "ea_offset_sigma"
figure = "ea.offset_mv"
statistic = "sigma"
samples = 20
max = 0.70
unit = "mV"

[[spec]]
name = "ea_gain"
figure = "ea.gain_db"
min = 62
samples = 20
unit = "dB"

[[spec]]
name = "test_tap_delay"
figure = "testblk.tap_delay_us"
min = 100
max = 300
unit = "us"
