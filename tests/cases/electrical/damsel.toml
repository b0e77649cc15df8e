include = "limits.toml"

[library]
cells = ["top", "core", "block"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
extracted = "build/extracted/core.joined.spice"

[[bench]]
name = "whole"
deck = "benches/whole.sp"

[[bench]]
name = "block"
deck = "benches/block.sp"

[[bench]]
name = "estimate"
command = "python3 -m estimate"
cell = ["block", "core"]

[[spec]]
name = "slope"
figure = "block.slope"
min = 0.7
unit = "ratio"
