# Crossings configuration for the tests
kind = "models"
kit = "ihp-sg13g2"

[vars]
crossed = "slow_high, fast_low"
blocks_clock = "sh_clock"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_high"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_low"
process = "ff"
vdd = 1.08
temp = 85   # hot
res = "bcs"
cap = "bcs"

[[bench]]
name = "clock"
deck = "benches/blocks/clock.sp"

[[bench]]
name = "ladder"
deck = "benches/blocks/ladder.sp"

[[spec]]
name = "clock_gap"
figure = "clock.gap_ns"
min = 1
max = 3

[[spec]]
name = "clock_early"
figure = "clock.early_ns"
min = 1

[[spec]]
name = "clock_current"
figure = "clock.off_na"
max = 50
corners = ["tt"]
reason = "given at tt only"

[[spec]]
name = "ladder_error"
figure = "ladder.error_mv"
at = {temp = 85}
max = 5
