# Crossing study cases: one corner, one crossing, two benches
include = "study.limits.toml"

[[cell]]
name = "ldo"
layout = "build/sky130/ldo.gds"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
