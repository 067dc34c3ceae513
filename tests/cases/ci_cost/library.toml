# A small catalogue for tests/test_ci_cost.py (the layout of the specification's [ci] and [catalogue])
[ci]
max_minutes_on_2_cores = 60
max_minutes_on_2_cores_keys = 30

[catalogue]
cells = ["udvolt_inv_1", "udvolt_inv_2", "udvolt_nand2_1", "udvolt_nand2_2", "udvolt_lsdcvs_1",
         "udvolt_lsdcvs_2", "udvolt_lscc_1", "udvolt_tap", "udvolt_dfxtp_1", "udvolt_lshl_1"]
liberty_corners = ["tt_025C_1v80", "ss_100C_1v60"]
liberty_corners_low_voltage = ["tt_025C_0v40", "ss_100C_0v40"]
