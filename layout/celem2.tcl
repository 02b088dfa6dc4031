# ovt_celem2: Muller C-element, both sizings
#
# One diffusion strip per rail, twelve gate columns shared by the nfet and pfet of
# each device. Left to right: main stack (B A A B), feedback pair and keeper
# (B A A Y Y B), output inverter (Y_N Y_N). B columns are tied by a poly bar over the
# pfet strip, the other pairs by short poly bars in the channel between the strips.

set here [file dirname [file normalize [info script]]]
source [file join $here rules.tcl]
source [file join $here paint.tcl]

set celem2(strips) {
    {
        {B A A B B A A Y Y B Y_N Y_N}
        {
            {VGND rail VPWR rail}
            {n1 bar p1 bar}
            {Y_N wall Y_N wall}
            {n1 bar p1 bar}
            {VGND rail VPWR rail}
            {n2 bar p2 bar}
            {VGND tab VPWR tab}
            {n2 bar p2 bar}
            {Y_N wall Y_N wall}
            {n2 bar p2 bar}
            {VGND rail VPWR rail}
            {Y wall Y wall}
            {VGND rail VPWR rail}
        }
    }
}

# sizings: gate length per column, Magic device types, width in sites
set sizing(ref) {
    lengths {0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}
    nfet nmoslvt
    pfet pmoslvt
    sites 23
}
set sizing(lowvar) {
    lengths {1.0 1.0 1.0 1.0 0.5 0.5 0.5 0.5 0.5 0.5 1.0 1.0}
    nfet nmos
    pfet pmoshvt
    sites 29
}

proc build_celem2 {name spec} {
    global rule y celem2
    array set s $spec
    set half [expr {$rule(contact) / 2.0}]
    set edges [start_cell $name $spec $celem2(strips)]
    set left [dict get $edges left]
    set right [dict get $edges right]
    set centre [dict get $edges centre]
    draw_columns $edges $celem2(strips) $s(nfet) $s(pfet) B

    # poly contacts on the low track: B on column 0, A on 2 and 5, Y on 8, Y_N on 10.
    # A and Y sit 0.195 inside their column to keep li1 space from the Y_N wall beside.
    set pcx(B) [expr {([lindex $left 0] + [lindex $right 0]) / 2.0}]
    set pcx(A1) [inset_contact_x [lindex $left 2]]
    set pcx(A2) [expr {([lindex $left 5] + [lindex $right 5]) / 2.0}]
    set pcx(Y) [inset_contact_x [lindex $left 8]]
    set pcx(YN) [expr {[lindex $left 10] + $rule(poly_encl) + $half}]
    foreach key {B A1 A2 Y YN} {
        cut pc $pcx($key) $y(low)
        li_pad $pcx($key) $y(low) x
    }

    # A: low track between its contacts
    paint_um locali [expr {$pcx(A1) - $half}] [expr {$y(low) - $half}] [expr {$pcx(A2) + $half}] [expr {$y(low) + $half}]

    # Y_N: up track from the first wall to a drop onto its contact
    set wall1 [lindex $centre 2]
    paint_um locali [expr {$wall1 - $half}] [expr {$y(up) - $half}] [expr {$pcx(YN) + $half}] [expr {$y(up) + $half}]
    paint_um locali [expr {$pcx(YN) - $half}] [expr {$y(low) - $half}] [expr {$pcx(YN) + $half}] [expr {$y(up) + $half}]

    # Y: met1 over the Y_N drop, from its poly contact to the output wall
    set wall_y [lindex $centre 11]
    mcon_m1 $pcx(Y) $y(low)
    mcon_m1 $wall_y $y(low)
    paint_um metal1 $pcx(Y) [expr {$y(low) - $half - $rule(m1_encl)}] $wall_y [expr {$y(low) + $half + $rule(m1_encl)}]

    # pins on li1 tracks, with a pad out to the track where needed
    set track [expr {int(ceil(($pcx(B) - $rule(track_x0)) / $rule(track_dx)))}]
    set bx [track_x $track]
    paint_um locali [expr {$pcx(B) - $half}] [expr {$y(low) - $half}] [expr {$bx + $half}] [expr {$y(low) + $half}]
    signal_pin B $bx $y(low) input

    set middle [expr {($pcx(A1) + $pcx(A2)) / 2.0}]
    set track [expr {int(round(($middle - $rule(track_x0)) / $rule(track_dx)))}]
    signal_pin A [track_x $track] $y(low) input

    set track [expr {int(ceil(($wall_y - $rule(track_x0)) / $rule(track_dx)))}]
    set yx [track_x $track]
    paint_um locali [expr {$wall_y - $half}] [expr {$y(up) - $half}] [expr {$yx + $half}] [expr {$y(up) + $half}]
    signal_pin Y $yx $y(up) output

    # inner node label, for benches on a patched layout
    box_um [expr {$wall1 - $half}] [expr {$y(up) - $half}] [expr {$wall1 + $half}] [expr {$y(up) + $half}]
    label Y_N c locali

    order_ports {A B VGND VNB VPB VPWR Y}
    save $name
}

foreach name [lsort [array names sizing]] {
    build_celem2 ovt_celem2_$name $sizing($name)
}

write_views [lmap name [lsort [array names sizing]] {string cat ovt_celem2_ $name}]

quit -noprompt
