include = "signoff/cell.toml"

[[cell]]
name = "kit_buffer"
layout = "$PDK_ROOT/kit/cells.gds"
