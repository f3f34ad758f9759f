include = "tests/cases/datasheet/pukora.limits.toml"

[[spec]]
name = "wl_off_margin"
about = "clkd falls after every wordline is below 10 % of vddp, so latches reopen and precharge starts with the row off"
figure = "access.wl_off_margin_ns"
min = 0.3
unit = "ns"

[[spec]]
name = "wake_time"
about = "fall of sleep to vddp above 95 %"
figure = "wake.wake_ns"
max = 100
unit = "ns"

