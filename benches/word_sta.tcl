# CLK to Q of bit 7 through the generator's Liberty, and what OpenSTA's
# pulse-width check makes of the word; run from the project's root as
#   sta -no_init -exit benches/word_sta.tcl
# with ENLAT_LIB naming the Liberty (default lib/enlat_tt.lib).

if {[info exists ::env(ENLAT_LIB)]} {
  set library $::env(ENLAT_LIB)
} else {
  set library lib/enlat_tt.lib
}
read_liberty $library
read_verilog benches/word.v
link_design enlat_word

# AS IN THE WORD BENCH
# The kit buffers give CLK a 21 ps and WE an 18 ps slew at the generator's pins
# at tt, and each DN line about 68 ps. Each Q carries 2 fF, and each line 39 um
# of Metal3 at the 0.183 fF/um of benches/word.sp.
create_clock -name clk -period 1.0 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition 0.021 [get_ports CLK]
set_input_transition 0.018 [get_ports WE]
set_input_transition 0.068 [get_ports DN*]
set_input_delay -clock clk 0.5 [get_ports {WE DN*}]
set_output_delay -clock clk 0 [get_ports Q*]
set_load 0.002 [get_ports Q*]
set_load [expr {39 * 0.000183}] [get_nets {P PN}]

# CLK TO Q OF BIT 7
report_checks -to [get_ports {Q[7]}] -path_delay max -fields {slew cap} -digits 4
set path [lindex [find_timing_paths -to [get_ports {Q[7]}] -path_delay max] 0]
set arrival [get_property [lindex [get_property $path points] end] arrival]
puts "clk_to_q7_ps [format %.2f [expr {$arrival * 1000}]]"

# PULSE WIDTHS
puts "min_pulse_width checks:"
report_check_types -min_pulse_width -verbose
puts "end of min_pulse_width checks"
