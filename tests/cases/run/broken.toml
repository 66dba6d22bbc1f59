include = "signoff/amux_core.limits.toml"

[[bench]]
name = "broken"
deck = "tests/cases/run/broken.sp"
