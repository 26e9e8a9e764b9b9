[[spec]]
name = "function"
figure = "wake.iout_error_pct"
min = -15
max = 15
unit = "%"

[[spec]]
name = "wake_time"
figure = "wake.wake_us"
max = 10
unit = "us"

[[spec]]
name = "reg_pm"
figure = "reg_ac.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "supply_pd"
figure = "wake.idd_pd_na"
max = 20
unit = "nA"
stretch = true
