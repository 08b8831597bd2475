include = "tests/cases/plots_limits.toml"

[[corner]]
name = "fs"
process = "fs"
vdd = 1.62
temp = -20
