# Shared Magic procedures for ovtempo cells (lengths in um)

proc box_um {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc paint_um {type x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $type
}

# square cut of the given contact type centred on x, y
proc cut {type x y} {
    global rule
    set half [expr {$rule(contact) / 2.0}]
    paint_um $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li1 rectangle over a cut centred on x, y, stretched 0.08 along x or y
proc li_pad {x y along} {
    global rule
    set half [expr {$rule(contact) / 2.0}]
    set ext $rule(li_encl_dir)
    if {$along eq "x"} {
        paint_um locali [expr {$x - $half - $ext}] [expr {$y - $half}] [expr {$x + $half + $ext}] [expr {$y + $half}]
    } else {
        paint_um locali [expr {$x - $half}] [expr {$y - $half - $ext}] [expr {$x + $half}] [expr {$y + $half + $ext}]
    }
}

# li1 to met1 via with its met1 landing, the wider enclosure along x
proc mcon_m1 {x y} {
    global rule
    set half [expr {$rule(contact) / 2.0}]
    cut mcon $x $y
    set ex [expr {$half + $rule(m1_encl_dir)}]
    set ey [expr {$half + $rule(m1_encl)}]
    paint_um metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
}

proc make_port {name class use {shape ""}} {
    port make
    port $name class $class
    port $name use $use
    if {$shape ne ""} {
        port $name shape $shape
    }
}

# signal pin: a label square centred on li1 track point (x, y)
proc signal_pin {name x y class} {
    global rule
    set half [expr {$rule(pin_size) / 2.0}]
    box_um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c locali
    make_port $name $class signal
}

# Rails, wells, implant bands, boundary and power pins of a row cell. The implant and
# areaid bands go in as mask hints because Magic writes those layers from device types.
proc row_template {cell width {extra_hints {}}} {
    global rule
    set h $rule(height)

    paint_um metal1 0 $rule(vgnd_m1_y1) $width $rule(vgnd_m1_y2)
    paint_um metal1 0 $rule(vpwr_m1_y1) $width $rule(vpwr_m1_y2)
    paint_um locali 0 $rule(vgnd_li_y1) $width $rule(vgnd_li_y2)
    paint_um locali 0 $rule(vpwr_li_y1) $width $rule(vpwr_li_y2)
    for {set i 0} {[track_x $i] < $width} {incr i} {
        cut mcon [track_x $i] 0
        cut mcon [track_x $i] $h
    }

    paint_um nwell [expr {-$rule(nwell_out)}] $rule(nwell_y1) [expr {$width + $rule(nwell_out)}] $rule(nwell_y2)
    paint_um pwell 0 $rule(vgnd_li_y1) $width $rule(nsdm_y2)

    set hints [list \
        NSDM [list 0 $rule(nsdm_y1) $width $rule(nsdm_y2)] \
        PSDM [list 0 $rule(psdm_y1) $width $rule(psdm_y2)] \
        STDCELL [list 0 0 $width $h]]
    foreach {layer box} [concat $hints $extra_hints] {
        set values {}
        foreach value $box {
            lappend values [um $value]
        }
        property MASKHINTS_$layer [join $values " "]
    }
    property FIXED_BBOX "0 0 [um $width] [um $h]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    set x [track_x 0]
    set half [expr {$rule(pin_size) / 2.0}]
    box_um 0 $rule(vgnd_m1_y1) $width $rule(vgnd_m1_y2)
    label VGND c metal1
    make_port VGND bidirectional ground abutment
    box_um 0 $rule(vpwr_m1_y1) $width $rule(vpwr_m1_y2)
    label VPWR c metal1
    make_port VPWR bidirectional power abutment
    box_um [expr {$x - $half}] [expr {$h - $half}] [expr {$x + $half}] [expr {$h + $half}]
    label VPB c nwell
    make_port VPB bidirectional power
    box_um [expr {$x - $half}] [expr {-$half}] [expr {$x + $half}] $half
    label VNB c pwell
    make_port VNB bidirectional ground
}

# port numbers in the schematic's order, which LEF and extraction follow
proc order_ports {names} {
    set index 1
    foreach name $names {
        port $name index $index
        incr index
    }
}
