# Limits for the datasheet tests, written here with known answers
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "overlap"
about = "least band overlap"
figure = "ring.overlap_pct"
min = 3
unit = "%"
corners = ["tt", "ss"]
at = {temp = [-40, 25, 125], vdd = [0.665, 0.7, 0.735]}

[[spec]]
name = "skew"
about = "UP/DN skew"
figure = "pfd.skew_ps"
max = 4
unit = "ps"

[[spec]]
name = "misalignment"
figure = "mismatch.misalign_3sigma_ps"
max = 4
unit = "ps"
corners = ["tt"]

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 7
max = 13
unit = "MHz"
corners = ["tt", "ss"]

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 2
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
corners = ["ss"]

[[spec]]
name = "static_phase_error"
figure = "loop.static_phase_error_ps"
max = 10
unit = "ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "step.step_deviation_pct"
max = 20
unit = "%"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "route_clean"
figure = "flow.route_violations"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_derate"
figure = "flow.derate_pct"
min = 5
unit = "%"
corners = ["tt"]

[[spec]]
name = "setup_slack_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "hold_slack_slow"
figure = "flow.hold_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "setup_slack_fast"
figure = "flow.setup_slack_fast_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "hold_slack_fast"
figure = "flow.hold_slack_fast_ns"
min = 0
unit = "ns"
corners = ["tt"]
