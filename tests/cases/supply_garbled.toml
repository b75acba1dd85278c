include = "tests/cases/supply_limits.toml"

[[corner]
name = "ss_cold"
