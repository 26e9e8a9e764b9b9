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
at = {iload = ["1n", "10u"]}

[[spec]]
name = "mismatch_cv"
figure = "accuracy.iout_ratio"
max = 0.10
samples = 4
statistic = "sigma/mean"
at = {code = 64}

[[spec]]
name = "ssen_code1"
figure = "ssen.iout_ratio"
min = 0.5
max = 2.0
at = {temp = [0, 27]}

[[spec]]
name = "supply_pd"
figure = "wake.idd_pd_na"
max = 20
unit = "nA"
stretch = true

[[spec]]
name = "supply_active"
figure = "wake.idd_active_ua"
max = 20
unit = "uA"
corners = ["ss_cold"]
