# Typed-in configuration for the datasheet tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.71
temp = -40
params = {vref = 1.212}

[[spec]]
name = "range_low"
figure = "vco.f_low_mhz"
max = 2904
unit = "MHz"
about = "Lowest oscillator frequency"
cell = "bank"

[[spec]]
name = "lock_tt"
figure "loop.locked"
min = 1
corners = ["tt"]
about = "Ten cycles from lock"

[[spec]]
name = "lock_corners"
figure "loop.locked"
min = 1
about = "Ten cycles from lock"

[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 1.0
unit = "MHz"
about = "Least loop bandwidth"

[[spec]]
name = "ref_spur"
figure = "model.ref_spur_dbc"
max = -45
unit = "dBc"
about = "Reference spur"

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
min = -5
max = 5
unit = "%"
samples = 30
statistic = "3sigma"
corners = [
    "tt",
    "ss_m40",
]
about = "Pump mismatch, mean +- 3 sigma"
cell = "pump"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "Failed checks"

[[spec]]
name = "flow_routed"
figure = "flow.violations"
max = 0
corners = ["tt"]
about = "Routing violations"
