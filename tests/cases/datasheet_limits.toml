kind = "models"
kit = "sky130"

[[spec]]
name = "total_error"
figure = "dc.error_pct"
max = 1.5
unit = "%"
samples = 20

[[spec]]
name = "load_reg"
figure = "dc.load_reg_mv_per_a"
min = -20
max = 20
unit = "mV/A"

[[spec]]
name = "undershoot"
figure = "step.undershoot_mv"
max = 40
unit = "mV"

[[spec]]
name = "model_agreement"
figure = "model.agree_pct"
max = 0.2
unit = "%"

[[spec]]
name = "rtl_bench"
figure = "rtl.failures"
max = 0

[[spec]]
name = "rtl_reset"
figure = "rtl.reset_unknown"
max = 0

[[spec]]
name = "psrr"
figure = "psrr.psrr_100k_db"
min = 40
unit = "dB"
stretch = true
