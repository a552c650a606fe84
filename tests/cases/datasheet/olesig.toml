# Made-up configuration for the datasheet tests, with the corners and rows of the values below
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "conversion"
about = "mean of 200 output bits minus the input"
figure = "conversion.error_pct_fs"
min = -2
max = 2
unit = "% FS"

[[spec]]
name = "conversion_mismatch"
about = "mean of 200 output bits under mismatch"
figure = "conversion.error_pct_fs"
min = -2
max = 2
unit = "% FS"
samples = 3

[[spec]]
name = "power"
about = "power at 1.8 V"
figure = "conversion.power_mw"
max = 7
unit = "mW"

[[spec]]
name = "startup"
about = "supply ramp to settled common modes"
figure = "startup.time_us"
max = 5
unit = "us"

[[spec]]
name = "ct_offset_sigma"
about = "CT OTA offset, sigma"
figure = "ct_offset.offset_mv"
max = 1.5
unit = "mV"

[[spec]]
name = "rdac_skew"
about = "R-DAC skew as charge"
figure = "rdac_skew.skew_ps"
min = -40
max = 40
unit = "ps"

[[spec]]
name = "clock_retiming_delay_cold"
about = "t_d at the cold, fast crossing"
figure = "clock_gen.t_d_ns"
min = 2
max = 5
unit = "ns"

[[spec]]
name = "sndr"
about = "peak SNDR in 625 kHz"
figure = "model.sndr_peak_db"
min = 55
unit = "dB"
