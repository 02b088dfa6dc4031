# ovt_celem2: Muller C-element, both sizings
#
# One diffusion strip per rail, twelve gate columns shared by the nfet and pfet of
# each device. Left to right: main stack (B A A B), feedback pair and keeper
# (B A A Y Y B), output inverter (Y_N Y_N). B columns are tied by a poly bar over the
# pfet strip, the other pairs by short poly bars in the channel between the strips.
# The columns and their wiring are the C-element procedures of paint.tcl.

set here [file dirname [file normalize [info script]]]
source [file join $here rules.tcl]
source [file join $here paint.tcl]

set celem2(strips) [list [celem_columns A B Y Y_N n1 p1 n2 p2]]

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
    draw_columns $edges $celem2(strips) $s(nfet) $s(pfet) B
    set wiring [celem_wiring $edges 0 0]

    # pins on li1 tracks, with a pad out to the track where needed
    set bx [track_x [track_toward [dict get $wiring b] right]]
    track_li [dict get $wiring b] $bx $y(low)
    signal_pin B $bx $y(low) input

    set middle [expr {([dict get $wiring a1] + [dict get $wiring a2]) / 2.0}]
    signal_pin A [track_x [track_toward $middle nearest]] $y(low) input

    set wall_y [dict get $wiring y_wall]
    set yx [track_x [track_toward $wall_y right]]
    track_li $wall_y $yx $y(up)
    signal_pin Y $yx $y(up) output

    # inner node label, for benches on a patched layout
    set wall1 [dict get $wiring yn_wall]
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
