# A small signoff run with made-up figures, as the text that each run folder's log would
# hold; tests/test_results.py writes it out as a spec/ tree in a temporary folder.

"wake/tt" = """
Circuit: henbias wake
wake_us = 8.2
iout_error_pct = -16.5
idd_pd_na = 3.1
"""
"wake/ss_cold" = """
wake_us = 12.5
iout_error_pct = 2.0
"""
"reg_ac/tt_iload_1n" = "pm_deg = 52.5\n"
"reg_ac/tt_iload_10u" = "pm_deg = 71.0\n"
"reg_ac/ss_cold_iload_1n" = "pm_deg = 40.0\n"
"reg_ac/ss_cold_iload_10u" = "pm_deg = 60.0\n"
"accuracy/tt_code_64_sample_1" = "iout_ratio = 0.9\n"
"accuracy/tt_code_64_sample_2" = "iout_ratio = 1.0\n"
"accuracy/tt_code_64_sample_3" = "iout_ratio = 1.1\n"
"accuracy/tt_code_64_sample_4" = "iout_ratio = 1.0\n"
# an empty figure, as ngspice prints a measure that found nothing
"ssen/tt_temp_0" = """
iout_ratio = 1.5
cap_x_pf = 
"""
