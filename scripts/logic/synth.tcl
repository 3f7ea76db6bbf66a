# Pendith logic synthesis

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root build logic]
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# Keep cells without a use here out of mapping
set dont_use {-dont_use sg13g2_sighold -dont_use sg13g2_antennanp -dont_use sg13g2_dlygate* -dont_use sg13g2_*lgcp* -dont_use sg13g2_e*n_* -dont_use sg13g2_dl*}

# Read the cells and the design
yosys read_liberty -lib $liberty
yosys read_slang [file join $root rtl pendith_logic.sv] --top pendith_logic
yosys hierarchy -check -top pendith_logic

# Synthesise generic logic
yosys synth -top pendith_logic -flatten
yosys opt_clean -purge

# Map flip-flops and gates
yosys techmap -map [file join $root scripts logic set_flops.v]
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Tie constants and buffer port feedthroughs
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# Write netlists
yosys rename -enumerate
yosys write_verilog -noattr -noexpr -nohex -nodec [file join $out pendith_logic.v]
yosys write_json [file join $out pendith_logic.json]
