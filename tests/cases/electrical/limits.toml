kind = "models"
kit = "sky130"

[[spec]]
name = "spur"
figure = "whole.spur_dbc"
min = 26
unit = "dBc"
samples = 2

[[spec]]
name = "spur_40"
figure = "whole.spur_dbc"
min = 40
unit = "dBc"
stretch = true

[[spec]]
name = "duty"
figure = "block.duty_pct"
max = 0.5
unit = "%"

[[spec]]
name = "noise"
figure = "estimate.added_fs"
max = 600
unit = "fs"

[[spec]]
name = "model_spur"
figure = "model.error_db"
max = 3
unit = "dB"

[[spec]]
name = "cycles"
figure = "whole.cycles"
min = 2
max = 2
unit = "cycles"
