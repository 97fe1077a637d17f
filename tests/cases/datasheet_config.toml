# datasheet table test: benches and own rows
include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "bm_core"
layout = "build/layout/bm_core.gds"

[[bench]]
name = "amp"
deck = "tests/cases/datasheet_amp.sp"

[[bench]]
name = "buffer"
deck = "tests/cases/datasheet_buffer.sp"

[[bench]]
name = "count"
command = "tclsh flow/count.tcl"
no_corners = "the flow times its own corners"

[[spec]]
name = "buffer_swing"
figure = "buffer.swing_v"
min = 0.5
max = 1.5
unit = "V"
about = "Buffer swing"

[[spec]]
name = "count_slack"
figure = "count.slack_ns"
min = 0
unit = "ns"
about = "Counter slack"

[[spec]]
name = "buffer_gain"
figure = "buffer.gain_db"
stretch = true
unit = "dB"
about = "Buffer gain"
