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

# Gate columns
#
# A cell body is a row of gate columns, each shared by an nfet and a pfet, over one or
# more strips of n and p diffusion. Every region beside a column names its n-side and
# p-side net and how its contact reaches that net:
#   rail  li1 to the rail
#   bar   li1 to a bar beside the rail, joined with the other regions of that net
#   tab   met1 from the rail, for a rail region inside a bar's span
#   wall  li1 across the channel to the p-side contact (p-side way is ignored)
#   bus   a widened li1 pad, for a met1 bus that the cell script draws
set y(ndiff1) $rule(ndiff_y)
set y(ndiff2) [expr {$y(ndiff1) + $rule(finger_w)}]
set y(pdiff1) $rule(pdiff_y)
set y(pdiff2) [expr {$y(pdiff1) + $rule(finger_w)}]
set y(ncut) $rule(ncut_y)
set y(pcut) $rule(pcut_y)
set y(nbar1) [expr {$rule(vgnd_li_y2) + $rule(li_space)}]
set y(nbar2) [expr {$y(nbar1) + $rule(li_w)}]
set y(pbar2) [expr {$rule(vpwr_li_y1) - $rule(li_space)}]
set y(pbar1) [expr {$y(pbar2) - $rule(li_w)}]
set y(low) [track_y 3]
set y(up) [track_y 4]
set y(bbar2) [expr {$rule(height) - $rule(poly_to_edge)}]
set y(bbar1) [expr {$y(bbar2) - $rule(poly_w)}]

# Gate edges and region centres of the strips, centred in a cell of the given width.
# strips is a list of {gates regions}; lengths has one entry per column of all strips.
proc column_edges {name strips lengths width} {
    global rule
    set half [expr {$rule(contact) / 2.0}]
    set cut_region [expr {$rule(contact) + 2 * $rule(contact_to_gate)}]
    set end_region [expr {$rule(diff_encl_dir) + $rule(contact) + $rule(contact_to_gate)}]
    set gap [expr {2 * $end_region + $rule(diff_space)}]

    set span [expr {$gap * ([llength $strips] - 1)}]
    foreach strip $strips {
        set span [expr {$span + $cut_region * ([llength [lindex $strip 0]] - 1)}]
    }
    foreach length $lengths {
        set span [expr {$span + $length}]
    }
    set x [expr {round(($width - $span) / 2.0 * 200) / 200.0}]
    if {$x < $rule(gate_side)} {
        error "$name: gates $x um from the side, less than $rule(gate_side)"
    }

    set left {}
    set right {}
    set centre {}
    set column 0
    foreach strip $strips {
        set first [llength $left]
        foreach gate [lindex $strip 0] {
            lappend left $x
            set length [lindex $lengths $column]
            lappend right [expr {$x + $length}]
            set x [expr {$x + $length + $cut_region}]
            incr column
        }
        set last [expr {[llength $left] - 1}]
        lappend centre [expr {[lindex $left $first] - $rule(contact_to_gate) - $half}]
        for {set k $first} {$k <= $last} {incr k} {
            lappend centre [expr {[lindex $right $k] + $rule(contact_to_gate) + $half}]
        }
        set x [expr {$x - $cut_region + $gap}]
    }
    if {$column != [llength $lengths]} {
        error "$name: [llength $lengths] gate lengths for $column columns"
    }
    return [list left $left right $right centre $centre]
}

# Diffusion, gates, contacts, bars and channel poly bars of the strips. The columns of
# each gate in tied rise to a poly bar of their own along the top of the cell, so the
# spans of two tied gates must not overlap. Returns the bus pads as a dict of n<net> or
# p<net> to their x.
proc draw_columns {edges strips nfet pfet tied} {
    global rule y
    array set e $edges
    set half [expr {$rule(contact) / 2.0}]
    set end_region [expr {$rule(diff_encl_dir) + $rule(contact) + $rule(contact_to_gate)}]
    set gates [concat {*}[lmap strip $strips {lindex $strip 0}]]
    set regions [concat {*}[lmap strip $strips {lindex $strip 1}]]

    # strips and gates
    set first 0
    foreach strip $strips {
        set last [expr {$first + [llength [lindex $strip 0]] - 1}]
        set xd1 [expr {[lindex $e(left) $first] - $end_region}]
        set xd2 [expr {[lindex $e(right) $last] + $end_region}]
        paint_um ndiff $xd1 $y(ndiff1) $xd2 $y(ndiff2)
        paint_um pdiff $xd1 $y(pdiff1) $xd2 $y(pdiff2)
        set first [expr {$last + 1}]
    }
    set poly1 [expr {$y(ndiff1) - $rule(poly_endcap)}]
    set poly2 [expr {$y(pdiff2) + $rule(poly_endcap)}]
    foreach xl $e(left) xr $e(right) gate $gates {
        set top [expr {$gate in $tied ? $y(bbar2) : $poly2}]
        paint_um poly $xl $poly1 $xr $top
        paint_um $nfet $xl $y(ndiff1) $xr $y(ndiff2)
        paint_um $pfet $xl $y(pdiff1) $xr $y(pdiff2)
    }
    foreach gate $tied {
        set tiedcols [lsearch -all -exact $gates $gate]
        if {[llength $tiedcols] > 1} {
            paint_um poly [lindex $e(left) [lindex $tiedcols 0]] $y(bbar1) \
                [lindex $e(right) [lindex $tiedcols end]] $y(bbar2)
        }
    }

    # diffusion contacts and their li1
    set ntop [expr {$y(ncut) + $half + $rule(li_encl_dir)}]
    set pbot [expr {$y(pcut) - $half - $rule(li_encl_dir)}]
    set wall_nbot [expr {$y(nbar2) + $rule(li_space)}]
    set wall_ptop [expr {$y(pbar1) - $rule(li_space)}]
    set bars {}
    set buses {}
    foreach xc $e(centre) region $regions {
        lassign $region nnet nway pnet pway
        cut ndc $xc $y(ncut)
        cut pdc $xc $y(pcut)
        set xl [expr {$xc - $half}]
        set xr [expr {$xc + $half}]
        switch $nway {
            rail { paint_um locali $xl $rule(vgnd_li_y1) $xr $ntop }
            bar  { paint_um locali $xl $y(nbar1) $xr $ntop; dict lappend bars n$nnet $xc }
            tab  {
                # widened to meet the li1 minimum area between the bar and the channel
                paint_um locali [expr {$xl - 0.04}] $wall_nbot [expr {$xr + 0.04}] $ntop
                cut mcon $xc $y(ncut)
                paint_um metal1 [expr {$xl - $rule(m1_encl)}] $rule(vgnd_m1_y2) \
                    [expr {$xr + $rule(m1_encl)}] [expr {$y(ncut) + $half + $rule(m1_encl_dir)}]
            }
            bus  {
                paint_um locali [expr {$xl - 0.04}] $wall_nbot [expr {$xr + 0.04}] $ntop
                dict lappend buses n$nnet $xc
            }
            wall { paint_um locali $xl $wall_nbot $xr $wall_ptop }
            default { error "unknown n-side way $nway" }
        }
        switch $pway {
            rail { paint_um locali $xl $pbot $xr $rule(vpwr_li_y2) }
            bar  { paint_um locali $xl $pbot $xr $y(pbar2); dict lappend bars p$pnet $xc }
            tab  {
                paint_um locali $xl $pbot $xr $wall_ptop
                cut mcon $xc $y(pcut)
                paint_um metal1 [expr {$xl - $rule(m1_encl)}] [expr {$y(pcut) - $half - $rule(m1_encl_dir)}] \
                    [expr {$xr + $rule(m1_encl)}] $rule(vpwr_m1_y1)
            }
            bus  {
                paint_um locali [expr {$xl - 0.04}] $pbot [expr {$xr + 0.04}] $wall_ptop
                dict lappend buses p$pnet $xc
            }
            wall {}
            default { error "unknown p-side way $pway" }
        }
    }
    dict for {net xs} $bars {
        set x1 [expr {[lindex $xs 0] - $half}]
        set x2 [expr {[lindex $xs end] + $half}]
        if {[string index $net 0] eq "n"} {
            paint_um locali $x1 $y(nbar1) $x2 $y(nbar2)
        } else {
            paint_um locali $x1 $y(pbar1) $x2 $y(pbar2)
        }
    }

    # channel poly bars for adjacent columns of one gate in a strip
    set cbar1 [expr {$y(low) - $half - $rule(poly_encl_dir)}]
    set cbar2 [expr {$y(low) + $half + $rule(poly_encl_dir)}]
    set first 0
    foreach strip $strips {
        set last [expr {$first + [llength [lindex $strip 0]] - 1}]
        for {set k $first} {$k < $last} {incr k} {
            set gate [lindex $gates $k]
            if {$gate ni $tied && $gate eq [lindex $gates [expr {$k + 1}]]} {
                paint_um poly [lindex $e(left) $k] $cbar1 [lindex $e(right) [expr {$k + 1}]] $cbar2
            }
        }
        set first [expr {$last + 1}]
    }
    return $buses
}

# met1 line at height y joining li1 points xs, with a via on each
proc met1_bus {y xs} {
    global rule
    set xs [lsort -real $xs]
    set half [expr {$rule(contact) / 2.0}]
    foreach x $xs {
        mcon_m1 $x $y
    }
    paint_um metal1 [lindex $xs 0] [expr {$y - $half - $rule(m1_encl)}] \
        [lindex $xs end] [expr {$y + $half + $rule(m1_encl)}]
}

# poly contact on the low channel track with its li1 pad
proc poly_contact {x along} {
    global y
    cut pc $x $y(low)
    li_pad $x $y(low) $along
}

# x of a poly contact on a column whose left edge is at left, set in from that edge so
# that its li1 keeps its space from a wall in the region before the column
proc inset_contact_x {left} {
    global rule
    set half [expr {$rule(contact) / 2.0}]
    set cut_region [expr {$rule(contact) + 2 * $rule(contact_to_gate)}]
    set inset [expr {$rule(li_space) + $rule(li_encl_dir) - ($cut_region - $rule(li_w)) / 2.0}]
    return [expr {$left + $inset + $half}]
}

# li1 along a channel track from x1 to x2
proc track_li {x1 x2 ytrack} {
    global rule
    set half [expr {$rule(contact) / 2.0}]
    if {$x1 > $x2} {
        lassign [list $x1 $x2] x2 x1
    }
    paint_um locali [expr {$x1 - $half}] [expr {$ytrack - $half}] [expr {$x2 + $half}] [expr {$ytrack + $half}]
}

# index of the li1 track at or beyond x, toward the given side
proc track_toward {x side} {
    global rule
    set position [expr {($x - $rule(track_x0)) / $rule(track_dx)}]
    switch $side {
        right   { return [expr {int(ceil($position))}] }
        left    { return [expr {int(floor($position))}] }
        nearest { return [expr {int(round($position))}] }
    }
    error "unknown side $side"
}

# One strip from sections of columns in a row, each section's last region being the
# next one's first
proc join_columns {sections} {
    set gates {}
    set regions {}
    foreach section $sections {
        lassign $section section_gates section_regions
        if {[llength $regions] > 0} {
            if {[lindex $regions end] ne [lindex $section_regions 0]} {
                error "sections meet on {[lindex $regions end]} and {[lindex $section_regions 0]}"
            }
            set section_regions [lrange $section_regions 1 end]
        }
        lappend gates {*}$section_gates
        lappend regions {*}$section_regions
    }
    return [list $gates $regions]
}

# C-element
#
# Twelve columns of y = C(a, b) with inner node yn, left to right: main stack (b a a b),
# feedback pair and keeper (b a a y y b) and output inverter (yn yn). n1, p1, n2 and p2
# name the stack and feedback nodes, which must differ between C-elements of one cell
# because draw_columns joins the bars of a net. A mirrored C-element has its output
# inverter on the left.
#
# The short form has ten columns, for holding devices too short to carry a poly contact
# of their own: the feedback pair is one finger each and the keeper two (b a a b, a y y
# b, yn yn), so no net needs a diffusion break. yn between the keeper's fingers is no
# wall but a bus on both sides, which leaves the channel free for the keeper's contact on
# its poly bar.
proc celem_columns {a b y yn n1 p1 n2 p2 {mirror 0} {form full}} {
    set main [list \
        {VGND rail VPWR rail} \
        [list $n1 bar $p1 bar] \
        [list $yn wall $yn wall] \
        [list $n1 bar $p1 bar] \
        {VGND rail VPWR rail}]
    switch $form {
        full {
            set gates [list $b $a $a $b $b $a $a $y $y $b $yn $yn]
            set feedback [list \
                [list $n2 bar $p2 bar] \
                {VGND tab VPWR tab} \
                [list $n2 bar $p2 bar] \
                [list $yn wall $yn wall] \
                [list $n2 bar $p2 bar]]
        }
        short {
            set gates [list $b $a $a $b $a $y $y $b $yn $yn]
            set feedback [list \
                [list $n2 bar $p2 bar] \
                [list $yn bus $yn bus] \
                [list $n2 bar $p2 bar]]
        }
        default { error "unknown C-element form $form" }
    }
    set regions [concat $main $feedback [list {VGND rail VPWR rail} [list $y wall $y wall] \
        {VGND rail VPWR rail}]]
    if {$mirror} {
        return [list [lreverse $gates] [lreverse $regions]]
    }
    return [list $gates $regions]
}

# Poly contacts and wiring of a C-element whose first column and first region have the
# given indices in the strips. Contacts sit on the low track: b on column 0, a on 2 and
# 5, y on 8 and yn on 10, with a and y set in from the wall beside them. a runs on the low
# track between its contacts, yn on the up track from the first wall to a drop onto its
# contact, and y on met1 over that drop to the output wall. Returns the x of the contacts
# (b a1 a2 y yn) and of the walls (yn_wall y_wall).
proc celem_wiring {edges column region {mirror 0}} {
    global rule y
    array set e $edges
    set half [expr {$rule(contact) / 2.0}]

    # a mirrored C-element counts its columns and regions from the right
    set sign [expr {$mirror ? -1 : 1}]
    foreach k {0 2 5 8 10} {
        set index [expr {$mirror ? $column + 11 - $k : $column + $k}]
        set lead($k) [lindex [if {$mirror} {set e(right)} else {set e(left)}] $index]
        set middle($k) [expr {([lindex $e(left) $index] + [lindex $e(right) $index]) / 2.0}]
    }
    set inset [inset_contact_x 0]
    set x(b) $middle(0)
    set x(a1) [expr {$lead(2) + $sign * $inset}]
    set x(a2) $middle(5)
    set x(y) [expr {$lead(8) + $sign * $inset}]
    set x(yn) [expr {$lead(10) + $sign * ($rule(poly_encl) + $half)}]
    set x(yn_wall) [lindex $e(centre) [expr {$mirror ? $region + 10 : $region + 2}]]
    set x(y_wall) [lindex $e(centre) [expr {$mirror ? $region + 1 : $region + 11}]]

    foreach key {b a1 a2 y yn} {
        poly_contact $x($key) x
    }
    track_li $x(a1) $x(a2) $y(low)
    track_li $x(yn_wall) $x(yn) $y(up)
    paint_um locali [expr {$x(yn) - $half}] [expr {$y(low) - $half}] [expr {$x(yn) + $half}] [expr {$y(up) + $half}]
    met1_bus $y(low) [list $x(y) $x(y_wall)]
    return [array get x]
}

# poly contact on a column too short to enclose it, with a poly pad of its own
proc short_contact {x} {
    global rule y
    set half [expr {$rule(contact) / 2.0}]
    set pad_x [expr {$half + $rule(poly_encl)}]
    set pad_y [expr {$half + $rule(poly_encl_dir)}]
    paint_um poly [expr {$x - $pad_x}] [expr {$y(low) - $pad_y}] [expr {$x + $pad_x}] [expr {$y(low) + $pad_y}]
    poly_contact $x x
}

# Contacts and wiring of a short C-element, as celem_wiring does for the full one: b on
# column 0, a on 2 (set in from the wall) and on the middle of 4, y on the keeper's poly
# bar in the middle of region 6 and yn on 8. a runs on the low track, yn on the up track
# from the wall to the drop onto its contact. The bus region joins the up track through
# its pfet side and the wall through a met1 line at the n-contact height, and y goes on
# met1 along the low track to the output wall. Returns the x of the contacts (b a1 a2 y
# yn) and of the walls and bus (yn_wall y_wall yn_bus).
proc celem_short_wiring {edges column region {mirror 0}} {
    global rule y
    array set e $edges
    set half [expr {$rule(contact) / 2.0}]

    # a mirrored C-element counts its columns and regions from the right
    set sign [expr {$mirror ? -1 : 1}]
    foreach k {0 2 4 8} {
        set index [expr {$mirror ? $column + 9 - $k : $column + $k}]
        set lead($k) [lindex [if {$mirror} {set e(right)} else {set e(left)}] $index]
        set middle($k) [expr {([lindex $e(left) $index] + [lindex $e(right) $index]) / 2.0}]
    }
    foreach {key r} {yn_wall 2 yn_bus 6 y_wall 9} {
        set x($key) [lindex $e(centre) [expr {$mirror ? $region + 10 - $r : $region + $r}]]
    }
    set x(b) $middle(0)
    set x(a1) [expr {$lead(2) + $sign * [inset_contact_x 0]}]
    set x(a2) $middle(4)
    set x(y) $x(yn_bus)
    set x(yn) [expr {$lead(8) + $sign * ($rule(poly_encl) + $half)}]

    foreach key {b a1 y yn} {
        poly_contact $x($key) x
    }
    short_contact $x(a2)
    track_li $x(a1) $x(a2) $y(low)
    track_li $x(yn_wall) $x(yn) $y(up)
    paint_um locali [expr {$x(yn) - $half}] [expr {$y(low) - $half}] [expr {$x(yn) + $half}] [expr {$y(up) + $half}]

    # yn bus: pfet side down to the up track, nfet side on met1 to the wall
    set pbot [expr {$y(pcut) - $half - $rule(li_encl_dir)}]
    paint_um locali [expr {$x(yn_bus) - $half}] [expr {$y(up) - $half}] [expr {$x(yn_bus) + $half}] $pbot
    met1_bus $y(ncut) [list $x(yn_wall) $x(yn_bus)]

    met1_bus $y(low) [list $x(y) $x(y_wall)]
    return [array get x]
}

# Empty cell on the row template for the strips of a sizing, with one LVTN rectangle over
# every gate of an lvt cell and the kit's HVTP band in a cell of hvt pfets. Returns the
# column edges.
proc start_cell {name spec strips} {
    global rule y
    array set s $spec
    set width [expr {$s(sites) * $rule(site)}]
    set edges [column_edges $name $strips $s(lengths) $width]

    # start from an empty cell, never from a .mag left by an earlier run
    file delete -force $name.mag
    load $name
    snap internal
    set hints {}
    if {$s(nfet) eq "nmoslvt"} {
        set grow $rule(lvtn_grow)
        lappend hints LVTN [list [expr {[lindex [dict get $edges left] 0] - $grow}] \
            [expr {$y(ndiff1) - $grow}] [expr {[lindex [dict get $edges right] end] + $grow}] \
            [expr {$y(pdiff2) + $grow}]]
    }
    if {$s(pfet) eq "pmoshvt"} {
        lappend hints HVTP [list 0 $rule(hvtp_y1) $width $rule(hvtp_y2)]
    }
    row_template $name $width $hints
    return $edges
}

# GDS and LEF of each cell, under $OVT_BUILD (default build)
proc write_views {names} {
    global env
    set out [file normalize [expr {[info exists env(OVT_BUILD)] ? $env(OVT_BUILD) : "build"}]]
    file mkdir [file join $out gds] [file join $out lef]
    foreach name $names {
        load $name
        gds write [file join $out gds $name.gds]
        lef write [file join $out lef $name.lef]
    }
}
