[[spec]]
name = "offset"
figure = "full.offset_uv"
max = 1000
about = "Input offset after calibration, magnitude"

[[spec]]
name = "noise"
figure = "noise.density_nv"
max = 120
stretch = true
about = "Input-referred noise density at 1 kHz"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Failed checks of the logic testbench"
