# Lone waffle NMOS: DRC and extraction of the waffle generator, apart from
# the slice.  Write the layout first:
#   $PYTHON_EXE layout/waffle_cell.py 2 2 -o build/waffle/waffle_2x2.gds
name = "waffle"
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[[cell]]
name = "waffle_2x2"
schematic = "tests/cases/waffle_2x2.sp"
layout = "build/waffle/waffle_2x2.gds"
ports = "D G S"
