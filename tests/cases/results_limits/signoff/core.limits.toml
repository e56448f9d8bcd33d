[[spec]]
name = "core_dc_gain"
figure = "core_openloop.gain_db"
min = 70
about = "Open-loop DC gain of the drawn core"
