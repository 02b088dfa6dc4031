# ovt_celem2: Muller C-element, both sizings
#
# One diffusion strip per rail, twelve gate columns shared by the nfet and pfet of
# each device. Left to right: main stack (B A A B), feedback pair and keeper
# (B A A Y Y B), output inverter (Y_N Y_N). B columns are tied by a poly bar over the
# pfet strip, the other pairs by short poly bars in the channel between the strips.

set here [file dirname [file normalize [info script]]]
source [file join $here rules.tcl]
source [file join $here paint.tcl]

# column gates and, per diffusion region, the N-side and P-side net and how each
# reaches it: rail (li1 to the rail), tab (met1 tab from the rail, over a bar),
# bar (li1 bar beside the rail), wall (li1 across the channel)
set celem2(gates) {B A A B B A A Y Y B Y_N Y_N}
set celem2(regions) {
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

# y of the strips, contacts and channel tracks
set y(ndiff1) 0.39
set y(ndiff2) [expr {$y(ndiff1) + $rule(finger_w)}]
set y(pdiff1) 1.625
set y(pdiff2) [expr {$y(pdiff1) + $rule(finger_w)}]
set y(ncut) 0.76
set y(pcut) 1.95
set y(nbar1) [expr {$rule(vgnd_li_y2) + $rule(li_space)}]
set y(nbar2) [expr {$y(nbar1) + $rule(li_w)}]
set y(pbar2) [expr {$rule(vpwr_li_y1) - $rule(li_space)}]
set y(pbar1) [expr {$y(pbar2) - $rule(li_w)}]
set y(low) [track_y 3]
set y(up) [track_y 4]
set y(bbar2) [expr {$rule(height) - $rule(poly_to_edge)}]
set y(bbar1) [expr {$y(bbar2) - $rule(poly_w)}]

proc build_celem2 {name spec} {
    global rule y celem2
    array set s $spec
    set half [expr {$rule(contact) / 2.0}]
    set cut_region [expr {$rule(contact) + 2 * $rule(contact_to_gate)}]
    set end_region [expr {$rule(diff_encl_dir) + $rule(contact) + $rule(contact_to_gate)}]
    set width [expr {$s(sites) * $rule(site)}]

    # column edges, centred in the cell
    set span [expr {($rule(contact) + 2 * $rule(contact_to_gate)) * ([llength $s(lengths)] - 1)}]
    foreach length $s(lengths) {
        set span [expr {$span + $length}]
    }
    set x [expr {round(($width - $span) / 2.0 * 200) / 200.0}]
    if {$x < $rule(gate_side)} {
        error "$name: gates $x um from the side, less than $rule(gate_side)"
    }
    set left {}
    set right {}
    foreach length $s(lengths) {
        lappend left $x
        lappend right [expr {$x + $length}]
        set x [expr {$x + $length + $cut_region}]
    }
    set last [expr {[llength $left] - 1}]
    set centre [list [expr {[lindex $left 0] - $rule(contact_to_gate) - $half}]]
    for {set k 0} {$k < $last} {incr k} {
        lappend centre [expr {[lindex $right $k] + $rule(contact_to_gate) + $half}]
    }
    lappend centre [expr {[lindex $right $last] + $rule(contact_to_gate) + $half}]

    # start from an empty cell, never from a .mag left by an earlier run
    file delete -force $name.mag
    load $name
    snap internal
    set hints {}
    if {$s(nfet) eq "nmoslvt"} {
        set grow $rule(lvtn_grow)
        lappend hints LVTN [list [expr {[lindex $left 0] - $grow}] [expr {$y(ndiff1) - $grow}] \
            [expr {[lindex $right $last] + $grow}] [expr {$y(pdiff2) + $grow}]]
    }
    if {$s(pfet) eq "pmoshvt"} {
        lappend hints HVTP [list 0 $rule(hvtp_y1) $width $rule(hvtp_y2)]
    }
    row_template $name $width $hints

    # strips and gates
    set xd1 [expr {[lindex $left 0] - $end_region}]
    set xd2 [expr {[lindex $right $last] + $end_region}]
    paint_um ndiff $xd1 $y(ndiff1) $xd2 $y(ndiff2)
    paint_um pdiff $xd1 $y(pdiff1) $xd2 $y(pdiff2)
    set poly1 [expr {$y(ndiff1) - $rule(poly_endcap)}]
    set poly2 [expr {$y(pdiff2) + $rule(poly_endcap)}]
    foreach xl $left xr $right gate $celem2(gates) {
        set top [expr {$gate eq "B" ? $y(bbar2) : $poly2}]
        paint_um poly $xl $poly1 $xr $top
        paint_um $s(nfet) $xl $y(ndiff1) $xr $y(ndiff2)
        paint_um $s(pfet) $xl $y(pdiff1) $xr $y(pdiff2)
    }
    set bcols [lsearch -all $celem2(gates) B]
    paint_um poly [lindex $left [lindex $bcols 0]] $y(bbar1) [lindex $right [lindex $bcols end]] $y(bbar2)

    # diffusion contacts and their li1
    set ntop [expr {$y(ncut) + $half + $rule(li_encl_dir)}]
    set pbot [expr {$y(pcut) - $half - $rule(li_encl_dir)}]
    set wall_nbot [expr {$y(nbar2) + $rule(li_space)}]
    set wall_ptop [expr {$y(pbar1) - $rule(li_space)}]
    set bars {}
    foreach xc $centre region $celem2(regions) {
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
            wall { paint_um locali $xl $wall_nbot $xr $wall_ptop }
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
            wall {}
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

    # channel poly bars for adjacent columns of one gate
    set cbar1 [expr {$y(low) - $half - $rule(poly_encl_dir)}]
    set cbar2 [expr {$y(low) + $half + $rule(poly_encl_dir)}]
    for {set k 0} {$k < $last} {incr k} {
        set gate [lindex $celem2(gates) $k]
        if {$gate ne "B" && $gate eq [lindex $celem2(gates) [expr {$k + 1}]]} {
            paint_um poly [lindex $left $k] $cbar1 [lindex $right [expr {$k + 1}]] $cbar2
        }
    }

    # poly contacts on the low track: B on column 0, A on 2 and 5, Y on 8, Y_N on 10.
    # A and Y sit 0.195 inside their column to keep li1 space from the Y_N wall beside.
    set inset [expr {$rule(li_space) + $rule(li_encl_dir) - ($cut_region - $rule(li_w)) / 2.0}]
    set pcx(B) [expr {([lindex $left 0] + [lindex $right 0]) / 2.0}]
    set pcx(A1) [expr {[lindex $left 2] + $inset + $half}]
    set pcx(A2) [expr {([lindex $left 5] + [lindex $right 5]) / 2.0}]
    set pcx(Y) [expr {[lindex $left 8] + $inset + $half}]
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

# views
set out [file normalize [expr {[info exists env(OVT_BUILD)] ? $env(OVT_BUILD) : "build"}]]
file mkdir [file join $out gds] [file join $out lef]
foreach name [lsort [array names sizing]] {
    load ovt_celem2_$name
    gds write [file join $out gds ovt_celem2_$name.gds]
    lef write [file join $out lef ovt_celem2_$name.lef]
}

quit -noprompt
