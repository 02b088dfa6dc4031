# Place and route of ovtempo_rings, run from the repository root

set root [file dirname [file dirname [file normalize [info script]]]]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lef_dir lef
if {[info exists ::env(OVT_LEF_DIR)] && $::env(OVT_LEF_DIR) ne ""} {
  set lef_dir $::env(OVT_LEF_DIR)
}
set lef_dir [file join $root $lef_dir]
set out $root/build/block
set design ovtempo_rings
file mkdir $out
file delete -force $out/$design.def $out/$design.odb $out/$design.final.v
set fill_cells {
  sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2
  sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
}

set_thread_count 1

proc step {name} {
  global step_name step_start
  set now [clock milliseconds]
  if {[info exists step_name]} {
    puts [format "ovt-step %-10s %7.1f s" $step_name [expr {($now - $step_start) / 1000.0}]]
  }
  set step_name $name
  set step_start $now
}

# views
step read
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
set own_lefs [lsort [glob -nocomplain $lef_dir/*.lef]]
if {[llength $own_lefs] == 0} {
  error "no LEF in $lef_dir"
}
foreach lef $own_lefs {
  read_lef $lef
}
read_verilog $root/block/$design.v
link_design $design

# floorplan
step floorplan
# margins are whole rows and sites, so the core needs no snapping
initialize_floorplan -site unithd -utilization 35 -aspect_ratio 0.5 \
  -core_space {5.44 5.44 5.06 5.06}
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# taps at the sky130hd platform distance
step taps
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# power grid
step pdn
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.6 -offset 3.4
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# ref cells
# The ref sizing has lvt pfets, so its cells leave a hole in the kit's HVTP band, and two
# holes that meet corner to corner across a shared VPWR rail break hvtp.1 and hvtp.2. We
# place these cells in R0 rows only, so no VPWR rail has one of them on both sides, and
# fix them before the placer runs.
step ref_cells
proc place_ref_cells {gap_sites} {
  set block [ord::get_db_block]
  set cells {}
  foreach inst [$block getInsts] {
    if {[string match ovt_*_ref [[$inst getMaster] getName]]} {
      lappend cells [list [$inst getName] $inst]
    }
  }
  set cells [lsort -index 0 $cells]

  set rows {}
  foreach row [$block getRows] {
    if {[$row getOrient] eq "R0"} {
      lappend rows [list [[$row getBBox] yMin] $row]
    }
  }
  set rows [lsort -integer -index 0 $rows]

  foreach entry $rows {
    set row [lindex $entry 1]
    set box [$row getBBox]
    set site [[$row getSite] getWidth]
    set y [$box yMin]
    set taken {}
    foreach inst [$block getInsts] {
      if {[$inst isPlaced] && [[$inst getBBox] yMin] == $y} {
        lappend taken [list [[$inst getBBox] xMin] [[$inst getBBox] xMax]]
      }
    }
    set x [expr {[$box xMin] + $gap_sites * $site}]
    while {[llength $cells] > 0} {
      set inst [lindex $cells 0 1]
      set width [[$inst getMaster] getWidth]
      set x2 [expr {$x + $width}]
      if {$x2 > [$box xMax] - $gap_sites * $site} {
        break
      }
      set clash ""
      foreach span $taken {
        if {$x < [lindex $span 1] && $x2 > [lindex $span 0]} {
          set clash [lindex $span 1]
        }
      }
      if {$clash ne ""} {
        set x [expr {$clash + $gap_sites * $site}]
        continue
      }
      $inst setOrient R0
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      set cells [lrange $cells 1 end]
      set x [expr {$x2 + $gap_sites * $site}]
    }
  }
  if {[llength $cells] > 0} {
    error "no room in R0 rows for [llength $cells] ref cells"
  }
}
place_ref_cells 2

# placement
step place
set_routing_layers -signal met1-met3
global_placement -skip_io -density 0.6
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
filler_placement $fill_cells
global_connect
check_placement -verbose

# routing
step route
global_route
detailed_route -output_drc $out/$design.drc.rpt
set violations [detailed_route_num_drvs]
puts "ovt-route violations $violations"
if {$violations != 0} {
  error "detailed_route left $violations violations, see $out/$design.drc.rpt"
}
check_antennas -report_file $out/$design.antenna.rpt

# outputs
step write
write_def $out/$design.def
write_db $out/$design.odb
write_verilog -include_pwr_gnd $out/$design.final.v
step done
