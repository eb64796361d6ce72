# corner crossings that the supply, temperature and process ranges allow, run by make crossings outside CI
include = "signoff/diptune.toml"

[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.08
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_passives_fast"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "fast_passives_slow"
process = "ff"
vdd = 1.32
temp = 70
res = "wcs"
cap = "wcs"
hbt = "bcs"
