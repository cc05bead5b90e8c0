# Limits for the wire-margin tests, written here with known answers
[[spec]]
name = "skew"
figure = "pfd.skew_ps"
max = 4
unit = "ps"

[[spec]]
name = "overlap"
figure = "ring.overlap_pct"
min = 3
unit = "%"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 7
max = 13
unit = "MHz"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1
unit = "ps"
stretch = true

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
