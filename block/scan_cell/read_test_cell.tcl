# Whether OpenROAD reads our scan flop as a scan cell, from its Liberty test_cell group
# openroad -exit -no_init block/scan_cell/read_test_cell.tcl, with PDK_ROOT in the environment
set repository [file normalize [file join [file dirname [info script]] .. ..]]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob $repository/lef/sg13seq_*.lef]] {
  read_lef $lef
}

# OpenSTA's names for the Liberty signal_type values
set signal_types {
  input test_scan_in
  enable test_scan_enable
  enable_inverted test_scan_enable_inverted
  output test_scan_out
  output_inverted test_scan_out_inverted
  clock test_scan_clock
}

# Scan roles at each corner
set scan_cells 0
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
  read_liberty $repository/lib/sg13seq_$corner.lib
  foreach cell [get_lib_cells sg13seq_$corner/*] {
    set test [$cell test_cell]
    if {$test eq "NULL"} {
      puts "$corner [get_name $cell]: not a scan cell"
      continue
    }
    set roles {}
    set ports [$test liberty_port_iterator]
    while {[$ports has_next]} {
      set port [$ports next]
      set type [$port scan_signal_type]
      if {[dict exists $signal_types $type]} {
        lappend roles "[$port name] [dict get $signal_types $type]"
      }
    }
    $ports finish
    puts "$corner [get_name $cell]: scan cell, [join $roles {, }]"
    incr scan_cells
  }
}

# The DFT tool's scan replacement of one plain set flop
set netlist [file tempfile netlist_path .v]
puts $netlist "module one_flop (clk, d, set_b, q);
  input clk, d, set_b;
  output q;
  sg13seq_dfsbp_1 flop (.CLK(clk), .D(d), .SET_B(set_b), .Q(q), .Q_N());
endmodule"
close $netlist
read_verilog $netlist_path
file delete $netlist_path
link_design one_flop
create_clock -name clk -period 10 [get_ports clk]
scan_replace
set master [get_name [get_lib_cells -of_objects [get_cells flop]]]
puts "scan_replace: flop sg13seq_dfsbp_1 becomes $master"

if {$scan_cells == 0} {
  puts "no scan cell in either Liberty"
  exit 1
}
