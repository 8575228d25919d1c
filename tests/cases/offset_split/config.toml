include = "signoff/nokit.limits.toml"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
