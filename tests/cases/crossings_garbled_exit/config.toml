[[corner]]
name    = "tt_rc_low"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "low"
cap     = "low"
