set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

yosys read_slang rtl/tutqo_seq.sv
yosys hierarchy -check -top tutqo_seq
yosys synth -top tutqo_seq -flatten

# technology mapping
# Only the flop with Q_N is offered, so the set-type charge register comes from Q_N
# with no inverter after it.
yosys dfflibmap -liberty $liberty {*}$dont_use_args -dont_use sg13g2_dfrbpq_*
yosys abc -liberty $liberty {*}$dont_use_args
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# write_spice turns any wire-to-wire connection left here into a zero-volt source,
# so a real buffer is put in its place.
yosys insbuf -buf sg13g2_buf_1 A X

# supply pins
# add connects a new port only through instances of modules that are not
# blackboxes, so the cell boxes are opened for this step and closed after it.
yosys read_verilog -lib syn/sg13g2_cells.v
yosys hierarchy -check -top tutqo_seq
yosys check -assert
yosys setattr -mod -unset blackbox =sg13g2_*
yosys add -global_input VDD 1 tutqo_seq sg13g2_*
yosys add -global_input VSS 1 tutqo_seq sg13g2_*
yosys setattr -mod -set blackbox 1 sg13g2_*
yosys cd tutqo_seq
yosys rename VDD vdd
yosys rename VSS vss
yosys cd
yosys stat

# netlist
# The top attribute is cleared because write_spice leaves out the .subckt lines of
# the top module.
file mkdir build
yosys setattr -mod -unset top tutqo_seq
yosys write_spice build/tutqo_seq.spice
