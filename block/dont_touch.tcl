# JUXEL CELLS
set juxel_cells [get_cells -filter "ref_name =~ jx_*"]
if { [llength $juxel_cells] != 10 } {
  error "dont_touch.tcl: [llength $juxel_cells] Juxel cells in the netlist, 10 expected"
}

# SUPPLIES
# Connect the supplies before dont_touch: global_connect skips a dont_touch instance (ODB-0383)
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Keep jx_setfilt_1 alone dont_touch. Its Liberty reads as a buffer (Y = A), which repair would
# remove; dont_touch on the flip-flops stops CTS from connecting their CLK (ODB-0370).
set_dont_touch [get_cells -filter "ref_name == jx_setfilt_1"]
