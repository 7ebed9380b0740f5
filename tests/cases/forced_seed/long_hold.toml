
# Forced-seed case only: the trim search bench with a longer hold (--at hold_us=N), appended to a copy
[[bench]]
name = "forced_hold"
command = "python3 tests/cases/forced_seed/long_hold.py"
cell = ["baril_bitcell", "baril_precharge", "baril_write_driver", "baril_sense_amp", "baril_row_decoder",
        "baril_control", "baril_wl_clamp", "baril_ladder", "baril_vreg", "baril_footer"]
minutes = 60
