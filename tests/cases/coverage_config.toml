include = "tests/cases/coverage_limits.toml"
name = "cases"

[[bench]]
name = "cases"
deck = "cases.sp"

[[bench]]
name = "warm"
deck = "warm.sp"
