include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "ratio"
figure = "gamma.read_ratio"
min = 2
unit = "x"
statistic = "3sigma"
