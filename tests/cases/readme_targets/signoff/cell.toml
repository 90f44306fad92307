[[cell]]
name = "cell"
layout = "build/gds/cell.gds"
schematic = "build/netlist/lvs/cell.spice"
