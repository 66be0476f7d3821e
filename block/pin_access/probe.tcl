# Places and routes a 24-flop shift register of one cell and writes what the
# router made of the cell's pins to result.txt in the run folder. run.sh sets
# the PROBE_ variables, starts OpenROAD with one thread and reads the result.

set_thread_count 1

set platform $::env(PLATFORM_DIR)
set cell $::env(PROBE_CELL)
set run $::env(PROBE_RUN)
set utilisation $::env(PROBE_UTILISATION)
set end_iteration $::env(PROBE_END_ITERATION)
set seed $::env(PROBE_SEED)
set stages 24

proc result { key value } {
  set file [open $::run/result.txt a]
  puts $file "$key $value"
  close $file
}

proc cpu_seconds { } {
  set file [open /proc/self/stat]
  set fields [split [string trim [lindex [split [read $file] ")"] end]]]
  close $file
  # utime and stime are fields 14 and 15, indices 11 and 12 after the command name
  expr { ([lindex $fields 11] + [lindex $fields 12]) / double($::env(PROBE_CLK_TCK)) }
}

proc timed { name body } {
  set wall [clock milliseconds]
  set cpu [cpu_seconds]
  set status [catch { uplevel 1 $body } message options]
  dict set ::seconds ${name}_wall [expr { ([clock milliseconds] - $wall) / 1000.0 }]
  dict set ::seconds ${name}_cpu [expr { [cpu_seconds] - $cpu }]
  return -options $options $message
}

# The router groups instances whose master, orientation and offset to the
# preferred tracks of the pin layers and the layer above are equal, and it
# names only the first instance of such a group in DRT-0073. We form the same
# groups so that a pin left without access is counted on every instance.
proc track_key { inst } {
  lassign [$inst getOrigin] x y
  set key [list [[$inst getMaster] getName] [$inst getOrient]]
  foreach layer $::key_layers {
    set grid [[ord::get_db_block] findTrackGrid $layer]
    if { $grid eq "NULL" } {
      continue
    }
    if { [$layer getDirection] eq "HORIZONTAL" } {
      for { set i 0 } { $i < [$grid getNumGridPatternsY] } { incr i } {
        lappend key [expr { $y % [lindex [$grid getGridPatternY $i] 2] }]
      }
    } else {
      for { set i 0 } { $i < [$grid getNumGridPatternsX] } { incr i } {
        lappend key [expr { $x % [lindex [$grid getGridPatternX $i] 2] }]
      }
    }
  }
  return $key
}

# libraries
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
if { $::env(PROBE_CELL_LEF) ne "" } {
  read_lef $::env(PROBE_CELL_LEF)
}

set master [[ord::get_db] findMaster $cell]
if { $master eq "NULL" } {
  utl::error FLW 1 "No LEF read defines cell $cell."
}
foreach needed {D Q} {
  if { [$master findMTerm $needed] eq "NULL" } {
    utl::error FLW 2 "Cell $cell has no pin $needed."
  }
}

# netlist from the cell's pins
set inputs {}
set outputs {}
foreach mterm [$master getMTerms] {
  set name [$mterm getName]
  if { [$mterm getSigType] in {POWER GROUND} || $name in {D Q} } {
    continue
  }
  if { [$mterm getIoType] eq "INPUT" } {
    lappend inputs $name
  } else {
    lappend outputs $name
  }
}

set ports [list d q]
set declarations [list "  input d;" "  output q;"]
foreach pin $inputs {
  lappend ports [string tolower $pin]
  lappend declarations "  input [string tolower $pin];"
}
foreach pin $outputs {
  lappend ports [string tolower $pin]
  lappend declarations "  output \[[expr { $stages - 1 }]:0\] [string tolower $pin];"
}

set verilog [open $run/shift_register.v w]
puts $verilog "module shift_register ([join $ports {, }]);"
puts $verilog [join $declarations "\n"]
puts $verilog "  wire \[[expr { $stages - 1 }]:0\] data;"
puts $verilog "  wire \[[expr { $stages - 2 }]:0\] stage;"
for { set i 0 } { $i < $stages } { incr i } {
  set source [expr { $i == 0 ? "d" : "stage\[[expr { $i - 1 }]\]" }]
  set target [expr { $i == $stages - 1 ? "q" : "stage\[$i\]" }]
  puts $verilog "  sg13g2_buf_1 buf_$i (.A($source), .X(data\[$i\]));"
  set connections [list ".D(data\[$i\])" ".Q($target)"]
  foreach pin $inputs {
    lappend connections ".$pin\([string tolower $pin])"
  }
  foreach pin $outputs {
    lappend connections ".$pin\([string tolower $pin]\[$i\])"
  }
  puts $verilog "  $cell ff_$i ([join $connections {, }]);"
}
puts $verilog "endmodule"
close $verilog

read_verilog $run/shift_register.v
link_design shift_register

# floorplan
initialize_floorplan -utilization [expr { $utilisation * 100 }] -aspect_ratio 1 \
  -core_space 5 -site CoreSite
source $platform/make_tracks.tcl
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source $platform/fastroute.tcl

# Metal1 rails
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rails -voltage_domains CORE
add_pdn_stripe -grid rails -layer Metal1 -width 0.44 -followpins
pdngen

# placement
set density [expr { [gpl::get_global_placement_uniform_density] + 0.01 }]
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density
detailed_placement
check_placement
write_db $run/placed.odb

# pin access
set levels {}
foreach mterm [$master getMTerms] {
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      lappend levels [[$box getTechLayer] getRoutingLevel]
    }
  }
}
set key_layers {}
foreach layer [[[ord::get_db] getTech] getLayers] {
  set level [$layer getRoutingLevel]
  if { $level >= [tcl::mathfunc::min {*}$levels] && $level <= [tcl::mathfunc::max {*}$levels] + 1 } {
    lappend key_layers $layer
  }
}

# A pin without an access point stops pin_access with DRT-0073. We disconnect
# that pin on every instance of its group and run pin_access again, so the
# rest of the block is still routed and every such pin is found.
set seconds {}
set rounds 0
set left_out {}
while { 1 } {
  incr rounds
  set status [catch { timed pin_access { tee -variable pin_access_log pin_access } } message]
  if { !$status } {
    break
  }
  set reported [regexp -all -inline {No access point for (\S+)/(\S+) \(} $pin_access_log]
  if { $reported eq "" } {
    utl::error FLW 3 "pin_access failed without DRT-0073: $message"
  }
  set progress 0
  foreach { line name pin } $reported {
    set key [track_key [[ord::get_db_block] findInst $name]]
    foreach inst [[ord::get_db_block] getInsts] {
      if { [track_key $inst] ne $key } {
        continue
      }
      set iterm [$inst findITerm $pin]
      if { [$iterm getNet] ne "NULL" } {
        $iterm disconnect
        lappend left_out "[$inst getName]/$pin"
        set progress 1
      }
    }
  }
  if { !$progress } {
    utl::error FLW 4 "pin_access names pins that are already disconnected: $reported"
  }
}

set missing_pins {}
foreach name $left_out {
  dict incr missing_pins [lindex [split $name /] end]
}
result pin_access_rounds $rounds
result missing [llength $left_out]
result missing_pins [expr { [llength $left_out] ? $missing_pins : "none" }]
result left_out [expr { [llength $left_out] ? $left_out : "none" }]

# access points chosen for the probed cell
proc on_track { layer coordinate } {
  set grid [[ord::get_db_block] findTrackGrid [[[ord::get_db] getTech] findLayer $layer]]
  if { [[$grid getTechLayer] getDirection] eq "HORIZONTAL" } {
    lassign [$grid getGridPatternY 0] origin count step
  } else {
    lassign [$grid getGridPatternX 0] origin count step
  }
  expr { ($coordinate - $origin) % $step == 0 }
}

set chosen {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst getMaster] ne $master } {
    continue
  }
  lassign [$inst getLocation] left bottom
  foreach iterm [$inst getITerms] {
    if { [$iterm getNet] eq "NULL" || [$iterm getSigType] in {POWER GROUND} } {
      continue
    }
    # Access points are kept relative to the placed cell's lower left corner,
    # already in its orientation.
    foreach point [$iterm getPrefAccessPoints] {
      lassign [$point getPoint] x y
      set column [on_track Metal2 [expr { $left + $x }]]
      set row [on_track Metal1 [expr { $bottom + $y }]]
      set type [lindex {off_both off_metal2_track off_metal1_track on_track} [expr { 2 * $column + $row }]]
      dict lappend chosen [[$iterm getMTerm] getName] $type
    }
  }
}
dict for { pin types } $chosen {
  set counts {}
  foreach type $types {
    dict incr counts $type
  }
  result access "$pin $counts"
}

# routing
global_route
set status [catch {
  timed detailed_route {
    tee -variable route_log [list detailed_route -no_pin_access \
      -droute_end_iter $end_iteration -or_seed $seed -output_drc $run/route_drc.rpt -verbose 1]
  }
} message]
if { $status } {
  utl::error FLW 5 "detailed_route failed: $message"
}
result iterations [regexp -all {DRT-0195\] Start} $route_log]
result violations [drt::detailed_route_num_drvs]

# violations by type and by the probed cell's pin they touch
set kinds {}
if { [drt::detailed_route_num_drvs] > 0 } {
  set file [open $run/route_drc.rpt]
  set report [read $file]
  close $file
  foreach { line type sources } [regexp -all -inline {violation type: ([^\n]*)\n\s*srcs: ([^\n]*)} $report] {
    set nets {}
    set pins {}
    foreach source $sources {
      if { [string match net:* $source] } {
        lappend nets [string range $source 4 end]
      }
    }
    foreach source $sources {
      if { ![string match inst:* $source] } {
        continue
      }
      set inst [[ord::get_db_block] findInst [string range $source 5 end]]
      if { $inst eq "NULL" || [$inst getMaster] ne $master } {
        continue
      }
      foreach iterm [$inst getITerms] {
        if { [$iterm getNet] ne "NULL" && [[$iterm getNet] getName] in $nets } {
          lappend pins [[$iterm getMTerm] getName]
        }
      }
    }
    set where [expr { [llength $pins] ? [join [lsort -unique $pins] +] : "other" }]
    dict incr kinds "[string map {{ } _} $type]@$where"
  }
}
set listed [tcl::mathop::+ 0 {*}[dict values $kinds]]
if { $listed != [drt::detailed_route_num_drvs] } {
  utl::error FLW 6 "route_drc.rpt lists $listed violations, the router counts [drt::detailed_route_num_drvs]."
}
result violation_kinds [expr { [dict size $kinds] ? $kinds : "none" }]
foreach name {pin_access detailed_route} {
  result ${name}_wall [format %.1f [dict get $seconds ${name}_wall]]
  result ${name}_cpu [format %.1f [dict get $seconds ${name}_cpu]]
}
write_db $run/routed.odb
result done yes
