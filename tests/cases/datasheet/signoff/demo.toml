name = "demo"
include = "signoff/demo.limits.toml"

[[bench]]
name = "section"
deck = "benches/section.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "swing"
figure = "loop.swing_v"
max = 0.1
unit = "V"
about = "Gate distance from the rails"

[[spec]]
name = "wake"
figure = "section.wake_ns"
max = 40
unit = "ns"
about = "Wake-up time"
