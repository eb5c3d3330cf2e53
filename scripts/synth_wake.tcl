# Synthesis of the wake-up sequencer to kit standard cells (sg13g2_stdcell,
# typical corner 1.20 V, 25 C). Run from the repository root:
#   yosys -p "tcl scripts/synth_wake.tcl rtl/miyo_wake.sv build/miyo_wake.json"
# Needs PDK_ROOT; yosys-abc wants a writable TMPDIR.

if {$argc != 2} { error "usage: tcl synth_wake.tcl <rtl.sv> <out.json>" }
lassign $argv rtl json
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Cells as black boxes with port directions, so the JSON carries them and
# opt_merge can compare kit cells.
yosys read_liberty -lib $lib
yosys read_slang $rtl
yosys synth -top miyo_wake

# sg13g2_dfrbp_1 is the only usable flop with both Q and Q_N (the kit's one
# set flop, sg13g2_sdfbbp_1, is a dont_use scan cell). Mapping every flop to
# it lets the set flops (HW_N, HM_N, CLAMP) drive their outputs from Q_N
# instead of through an inverter after a Q-only sg13g2_dfrbpq_1.
yosys dfflibmap -dont_use sg13g2_dfrbpq_* -liberty $lib
yosys abc -liberty $lib
# abc gives the two identical D inputs of HM_N and CLAMP one gate each.
yosys opt_merge -share_all
yosys opt_clean
# The reset synchroniser's first D is a constant 1: a tie cell drives it.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys check -assert
yosys stat -liberty $lib
yosys write_json $json
