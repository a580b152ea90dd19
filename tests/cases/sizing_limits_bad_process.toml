[[corner]]
name    = "slow"
process = "nokit"
vdd     = 1.1
temp    = 0
