# Made-up limits for the datasheet tests, not the project's.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "band_low"
figure = "tuning.f_low_ghz"
max = 2.30
unit = "GHz"
about = "Lowest band edge"

[[spec]]
name = "pushing"
figure = "pushing.pushing_mhz_per_v"
max = 50
unit = "MHz/V"
about = "Pushing"

[[spec]]
name = "output_power"
figure = "macro.pout_dbm"
min = -15
unit = "dBm"
about = "Output power"

[[spec]]
name = "band_high"
figure = "tuning.f_high_ghz"
min = 2.55
unit = "GHz"
about = "Highest band edge"

[[spec]]
name = "flag_offset"
figure = "flag.threshold_error_pct"
max = 10
unit = "%"
samples = 3
about = "Flag threshold"

[[spec]]
name = "phase_noise"
figure = "model.pn_1mhz_dbc"
max = -108
unit = "dBc/Hz"
about = "Phase noise"

[[spec]]
name = "phase_noise_typical"
figure = "model.pn_1mhz_dbc"
max = -116
unit = "dBc/Hz"
corners = ["tt"]
stretch = true
about = "Phase noise at tt"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 13
unit = "mA"
corners = ["tt"]
about = "Supply current"
