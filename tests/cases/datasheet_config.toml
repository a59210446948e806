# ----------------------------------------------------------------------------
# datasheet_config.toml  Small configuration for the datasheet tests
# ----------------------------------------------------------------------------

name = "etalon"

[[corner]]
name = "tt"
vdd  = 1.8

[[corner]]
name = "ss"
vdd  = 1.71

[[corner]]
name = "ff"
vdd  = 1.89

[[spec]]
name   = "lane_errors"
figure = "lane.errors"
max    = 0
unit   = "bits"

[[spec]]
name    = "eye_sum"
figure  = "lane.eye_mv"
min     = 35
unit    = "mV"
corners = ["ss"]

[[spec]]
name   = "return_loss"
figure = "term.rl_db"
min    = 12
unit   = "dB"

[[spec]]
name    = "offset_residual"
figure  = "offset.residual_mv"
max     = 12
unit    = "mV"
samples = 4

[[spec]]
name    = "heye_1e12"
figure  = "model.heye_ui"
min     = 0.3
unit    = "UI"
stretch = true

[[spec]]
name    = "flow_setup"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
