include = "signoff/amux_core.limits.toml"
[[bench]
name = "dc"
