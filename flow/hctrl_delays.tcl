# Delays of the handshake control at one Liberty corner

read_liberty $::env(HCTRL_LIBERTY)
read_verilog $::env(HCTRL_NETLIST)
link_design [expr {[info exists ::env(HCTRL_TOP)] ? $::env(HCTRL_TOP) : "onelac_hctrl"}]

# Time the flip-flops' clear arcs too, which OpenSTA leaves at zero by default
set sta_preset_clear_arcs_enabled 1
source $::env(HCTRL_LOADS)

write_sdf -no_timestamp -digits 4 $::env(HCTRL_SDF)

# Write the edge of every output for the bridges
set slews [open $::env(HCTRL_SLEWS) w]
foreach port [get_ports *] {
  if {[get_property $port direction] eq "output"} {
    puts $slews "[get_full_name $port] [get_property $port slew_max_rise] [get_property $port slew_max_fall]"
  }
}
close $slews

# Time the arcs that OpenSTA disabled to break the loops, which the SDF file
# gives as zero, with the delay calculator itself
with_output_to_variable disabled { report_disabled_edges }
set loops [open $::env(HCTRL_LOOPS) w]
foreach line [split $disabled "\n"] {
  if {[llength $line] != 4 || [lindex $line 3] ne "loop"} continue
  lassign $line instance from to
  # the command runs in a scope of its own, so its names are written in
  with_output_to_variable text "report_dcalc -from $instance/$from -to $instance/$to -digits 4"
  set rise ""
  set fall ""
  set edge ""
  foreach row [split $text "\n"] {
    if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $row -> edge]} continue
    if {[regexp {^Delay = (\S+)} $row -> delay]} {
      if {$edge eq "^"} { set rise $delay } elseif {$edge eq "v"} { set fall $delay }
    }
  }
  puts $loops "$instance $from $to $rise $fall"
}
close $loops
