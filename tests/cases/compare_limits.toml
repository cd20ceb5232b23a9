# Limits of a small configuration for the run comparison tests
kind = "models"

[[spec]]
name = "gain"
figure = "sweep.gain"
min = 8
max = 32

[[spec]]
name = "function"
figure = "sweep.errors"
max = 0

[[spec]]
name = "offset"
figure = "offset.offset_ps"
max = 2
samples = 3
statistic = "sigma"
