# Limits of the datasheet test case
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test case of the datasheet generator"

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
res = "high"
cap = "high"

[[spec]]
name = "cutoff"
figure = "trim.cutoff_mhz"
min = 0.9
max = 1.1
unit = "MHz"
at = {temp = [-40, 125]}
samples = 2
about = "cutoff after the trim"

[[spec]]
name = "cutoff_untrimmed"
figure = "trim.untrimmed_mhz"
unit = "MHz"
at = {temp = [-40, 125]}
samples = 2
stretch = true
about = "untrimmed cutoff"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -35
unit = "dBc"
about = "THD"

[[spec]]
name = "function"
figure = "func.rejection_db"
min = 15
unit = "dB"
about = "rejection"

[[spec]]
name = "input_bound"
figure = "swing.bound_mv"
min = 120
unit = "mV"
about = "input bound"
