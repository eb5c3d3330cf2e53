# MIYO wake-up sequencer synthesis

if {$argc != 2} { error "usage: tcl synth_wake.tcl <rtl.sv> <out.json>" }
lassign $argv rtl json
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read the kit cells as black boxes, so the JSON has their port directions
# and opt_merge can compare them.
yosys read_liberty -lib $lib
yosys read_slang $rtl
yosys synth -top miyo_wake

# sg13g2_dfrbp_1 is the only usable flop with both Q and Q_N (the kit's one
# set flop, sg13g2_sdfbbp_1, is a dont_use scan cell). The set flops (HW_N
# and HM_N with CLAMP) map to it first, so they drive their outputs from Q_N
# instead of through an inverter after a Q-only flop. The other flops use no
# Q_N and map to sg13g2_dfrbpq_1, which leaks less.
yosys dfflibmap -dont_use sg13g2_dfrbpq_* -liberty $lib t:\$_DFF_PN1_
yosys dfflibmap -liberty $lib
# yosys-abc needs a writable TMPDIR
yosys abc -liberty $lib

yosys opt_clean

# tie cells for any constant left on a cell pin (none today)
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# check and write
yosys check -assert
yosys stat -liberty $lib
yosys write_json $json
