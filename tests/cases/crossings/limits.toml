# crossings test: the locked part, with a row of each kind
[[spec]]
name = "floor"
figure = "alpha.margin_mv"
min = 200
unit = "mV"

[[spec]]
name = "ceiling"
figure = "beta.offset_mv"
max = 10
unit = "mV"
statistic = "sigma"

[[spec]]
name = "window"
figure = "alpha.edges"
min = 1
max = 1
unit = "edges"
