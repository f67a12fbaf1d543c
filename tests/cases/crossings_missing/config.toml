[[corner]]
name    = "tt_rc_high"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "high"
cap     = "high"
