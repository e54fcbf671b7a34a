# the divider's bench, for the stand-in's tests
include = "tests/cases/standin/divider.limits.toml"

[[bench]]
name = "divider"
deck = "tests/cases/standin/divider.sp"
