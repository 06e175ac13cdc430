include = "tests/cases/characterise/corners_limits.toml"

[[corner]]
name = "tt"
lib = ["build/lib/tt.lib"]

[[corner]]
name = "ss"
lib = ["build/lib/ss.lib"]

[[corner]]
name = "ff"
process = "ff"
vdd = 0.5
temp = 25
lib = ["build/lib/ff.lib"]

[[corner]]
name = "fs"
process = "fs"
vdd = 0.5
temp = 25
