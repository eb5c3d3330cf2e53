# Lone 2 x 2 waffle and folded sg13_lv_nmos of equal W, for Magic's
# extraction in layout/drain_cap.py, which writes the layouts and the folded
# schematics into build/drain_cap/ before it runs
#   signoff extract tests/cases/drain_cap.toml --to build/drain_cap/magic
name = "drain_cap"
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
layout = "build/drain_cap/waffle_2x2.gds"
ports = "D G S"

[[cell]]
name = "folded_ng2"
schematic = "build/drain_cap/folded_ng2.sp"
layout = "build/drain_cap/folded_ng2.gds"
ports = "D G S"

[[cell]]
name = "folded_ng4"
schematic = "build/drain_cap/folded_ng4.sp"
layout = "build/drain_cap/folded_ng4.gds"
ports = "D G S"
