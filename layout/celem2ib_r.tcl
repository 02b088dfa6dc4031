# ovt_celem2ib_r: C-element with an inverted second input and an active-low reset
#
# Three diffusion strips. Left: the B_N inverter. Middle: the ovt_celem2 core, whose
# pull-down regions meet on the foot net (a met1 bus at the n-contact height) instead of
# VGND. Right: the output inverter and the reset pair, whose nfet takes the foot to VGND
# and whose pfet pulls Y_N high. The foot can't share diffusion with a VGND region, so
# the strips are split.

set here [file dirname [file normalize [info script]]]
source [file join $here rules.tcl]
source [file join $here paint.tcl]

set celem2ib_r(strips) {
    {
        {B_N B_N}
        {
            {VGND rail VPWR rail}
            {B wall B wall}
            {VGND rail VPWR rail}
        }
    }
    {
        {B A A B B A A Y Y B}
        {
            {foot bus VPWR rail}
            {n1 bar p1 bar}
            {Y_N wall Y_N wall}
            {n1 bar p1 bar}
            {foot bus VPWR rail}
            {n2 bar p2 bar}
            {foot bus VPWR tab}
            {n2 bar p2 bar}
            {Y_N wall Y_N wall}
            {n2 bar p2 bar}
            {foot bus VPWR rail}
        }
    }
    {
        {Y_N Y_N RESET_B RESET_B}
        {
            {VGND rail VPWR rail}
            {Y wall Y wall}
            {VGND rail VPWR rail}
            {foot bus Y_N bus}
            {VGND rail VPWR rail}
        }
    }
}

# sizings: gate length per column (B_N inverter, core, output inverter and reset)
set sizing(ref) {
    lengths {0.5 0.5  0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5  0.5 0.5 0.5 0.5}
    nfet nmoslvt
    pfet pmoslvt
    sites 32
}
set sizing(lowvar) {
    lengths {1.0 1.0  1.0 1.0 1.0 1.0 0.5 0.5 0.5 0.5 0.5 0.5  1.0 1.0 1.0 1.0}
    nfet nmos
    pfet pmoshvt
    sites 43
}

proc build_celem2ib_r {name spec} {
    global rule y celem2ib_r
    array set s $spec
    set half [expr {$rule(contact) / 2.0}]
    set edges [start_cell $name $spec $celem2ib_r(strips)]
    set left [dict get $edges left]
    set right [dict get $edges right]
    set centre [dict get $edges centre]
    set buses [draw_columns $edges $celem2ib_r(strips) $s(nfet) $s(pfet) B]

    # columns: B_N 0-1, core 2-11 (B on 2, A on 3-4 and 7-8, Y on 9-10), Y_N 12-13,
    # RESET_B 14-15. Regions: B wall 1, Y_N walls 5 and 11, Y wall 15, reset pair 17.
    set pcx(BN) [expr {([lindex $left 0] + [lindex $right 0]) / 2.0}]
    set pcx(B) [expr {([lindex $left 2] + [lindex $right 2]) / 2.0}]
    set pcx(A1) [inset_contact_x [lindex $left 4]]
    set pcx(A2) [expr {([lindex $left 7] + [lindex $right 7]) / 2.0}]
    set pcx(Y) [inset_contact_x [lindex $left 10]]
    set pcx(YN) [expr {[lindex $left 12] + $rule(poly_encl) + $half}]
    set pcx(R) [lindex $centre 17]
    poly_contact $pcx(BN) y
    foreach key {B A1 A2 Y YN R} {
        poly_contact $pcx($key) x
    }

    # B: low track from the inverter's wall to the core's B contact
    track_li [lindex $centre 1] $pcx(B) $y(low)

    # A: low track between its contacts
    track_li $pcx(A1) $pcx(A2) $y(low)

    # Y_N: up track from the first wall to a drop onto the output inverter's contact,
    # and met1 at the p-contact height from the second wall to the reset pfet
    set wall1 [lindex $centre 5]
    track_li $wall1 $pcx(YN) $y(up)
    paint_um locali [expr {$pcx(YN) - $half}] [expr {$y(low) - $half}] [expr {$pcx(YN) + $half}] [expr {$y(up) + $half}]
    met1_bus $y(pcut) [concat [lindex $centre 11] [dict get $buses pY_N]]

    # foot: met1 at the n-contact height
    met1_bus $y(ncut) [dict get $buses nfoot]

    # Y: met1 over the Y_N drop, from its poly contact to the output wall
    set wall_y [lindex $centre 15]
    met1_bus $y(low) [list $pcx(Y) $wall_y]

    # pins on li1 tracks, with a pad out to the track where needed
    set bx [track_x [track_toward $pcx(BN) left]]
    track_li $bx $pcx(BN) $y(low)
    signal_pin B_N $bx $y(low) input

    set middle [expr {($pcx(A1) + $pcx(A2)) / 2.0}]
    signal_pin A [track_x [track_toward $middle nearest]] $y(low) input

    set rx [track_x [track_toward $pcx(R) nearest]]
    track_li $rx $pcx(R) $y(low)
    signal_pin RESET_B $rx $y(low) input

    set yx [track_x [track_toward $wall_y right]]
    track_li $wall_y $yx $y(up)
    signal_pin Y $yx $y(up) output

    # inner node label, for benches on a patched layout
    box_um [expr {$wall1 - $half}] [expr {$y(up) - $half}] [expr {$wall1 + $half}] [expr {$y(up) + $half}]
    label Y_N c locali

    order_ports {A B_N RESET_B VGND VNB VPB VPWR Y}
    save $name
}

foreach name [lsort [array names sizing]] {
    build_celem2ib_r ovt_celem2ib_r_$name $sizing($name)
}

write_views [lmap name [lsort [array names sizing]] {string cat ovt_celem2ib_r_ $name}]

quit -noprompt
