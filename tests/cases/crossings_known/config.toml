[[corner]]
name    = "sf_cold_2v4"
process = "sf"
vdd     = 2.4
temp    = -40

[[corner]]
name    = "ff_hot_2v4"
process = "ff"
vdd     = 2.4
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name   = "test_mode"
figure = "testmux.delta_pct_fs"
max    = 0.5

[[spec]]
name   = "sense_stability"
figure = "ccii.peaking_db"
max    = 2.3
