include = "tests/cases/datasheet/pukora.limits.toml"

[[spec]]
name = "retention"
about = "16 words read back after a sleep that ends with vdda on vret and vddp still up, and a wake with clk low under a write that must be ignored"
figure = "macro.retention_errors"
max = 0
unit = "bits"

[[spec]]
name = "wake_errors"
about = "16 words read back after a wake from a collapsed vddp with clk held high and the en and we latches set"
figure = "macro.wake_errors"
max = 0
unit = "bits"

[[spec]]
name = "wake_wordline"
about = "highest wordline from the fall of sleep to the first access"
figure = "wake.wl_wake_max_v"
max = 0.2
unit = "V"

[[spec]]
name = "wake_time"
about = "fall of sleep to vddp above 95 %"
figure = "wake.wake_ns"
max = 100
unit = "ns"

[[spec]]
name = "wl_off_margin"
about = "clkd falls after every wordline is below 10 % of vddp, so latches reopen and precharge starts with the row off"
figure = "access.wl_off_margin_ns"
min = 0.3
unit = "ns"

[[spec]]
name = "dout_edges"
about = "each dout bit moves once a read, so the access time is the last crossing"
figure = "access.dout_edges_max"
max = 1
corners = ["ss_1v62_0c"]
