[[corner]]
name    = "ss_cold_3v6"
process = "ss"
vdd     = 3.6
temp    = -40
res     = "high"
cap     = "high"

[[spec]]
name   = "startup_time"
figure = "startup.settle_us"
max    = 50

[[spec]]
name   = "test_mode"
figure = "testmux.delta_pct_fs"
max    = 0.5
