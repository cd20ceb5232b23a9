include = "tests/cases/compare_limits.toml"

[[spec]]
name = "systematic_offset"
figure = "sweep.offset_ps"
min = -1
max = 1
