include = "tests/cases/supply_limits.toml"

[[corner]]
name = "ss_cold"
process = "ss"

[[corner]]
name = "ff_hot_high"
process = "ff"
