# ovt_wchb: dual-rail weak-conditioned half buffer, both sizings
#
# One diffusion strip, left to right: the reset inverter, the NOR3, the true-rail
# C-element mirrored so that its output faces the NOR3, and the false-rail C-element. The
# R_E columns of both C-elements share one poly bar over the pfet strip, with contacts at
# the two C-elements' inner ends, and the NOR3's RESET columns have a bar of their own. R_F
# crosses the true-rail C-element on a met1 line above the low track, so the pins under
# that line sit on the low track. ref has 32 gate columns. lowvar has 27, because its
# feedback pairs and reset inverter are one short finger each and its C-elements take the
# short form of paint.tcl.

set here [file dirname [file normalize [info script]]]
source [file join $here rules.tcl]
source [file join $here paint.tcl]

# NOR3 pfets in series from VPWR: RESET, R_F, R_T, mirrored about the L_E wall
set nor3 {
    {RESET R_F R_T R_T R_F RESET}
    {
        {VGND rail VPWR rail}
        {L_E bus ep1 bus}
        {VGND rail ep2 bar}
        {L_E wall L_E wall}
        {VGND rail ep2 bar}
        {L_E bus ep1 bus}
        {VGND rail VPWR rail}
    }
}
set wchb(full) [list [join_columns [list \
    {
        {RESET_B RESET_B}
        {
            {VGND rail VPWR rail}
            {RESET wall RESET wall}
            {VGND rail VPWR rail}
        }
    } \
    $nor3 \
    [celem_columns L_T R_E R_T R_T_N tn1 tp1 tn2 tp2 1] \
    [celem_columns L_F R_E R_F R_F_N fn1 fp1 fn2 fp2]]]]

# The one-finger reset inverter has RESET at the strip's end, and a wall there would come
# too close to its contact, so RESET is a bus on both sides, joined by li1 beside the strip.
set wchb(short) [list [join_columns [list \
    {
        {RESET_B}
        {
            {RESET bus RESET bus}
            {VGND rail VPWR rail}
        }
    } \
    $nor3 \
    [celem_columns L_T R_E R_T R_T_N tn1 tp1 tn2 tp2 1 short] \
    [celem_columns L_F R_E R_F R_F_N fn1 fp1 fn2 fp2 0 short]]]]

# column groups: reset inverter, NOR3, true-rail and false-rail C-elements
set first(full) {inverter 0 nor 2 true 8 false 20}
set first(short) {inverter 0 nor 1 true 7 false 17}

# sizings: form, gate length per column, Magic device types, width in sites
set celem_ref {0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}
set sizing(ref) [list \
    form full \
    lengths [concat {0.5 0.5} {0.5 0.5 0.5 0.5 0.5 0.5} [lreverse $celem_ref] $celem_ref] \
    nfet nmoslvt \
    pfet pmoslvt \
    sites 57]

# lowvar: the signal path at the lowvar rule's 0.93 um, the holding devices and the reset
# inverter at 0.15 um
set signal 0.93
set hold 0.15
set celem_lowvar [list $signal $signal $signal $signal $hold $hold $hold $hold $signal $signal]
set sizing(lowvar) [list \
    form short \
    lengths [concat $hold [lrepeat 6 $signal] [lreverse $celem_lowvar] $celem_lowvar] \
    nfet nmos \
    pfet pmoshvt \
    sites 58]

# Short reset inverter: RESET_B's contact on its one-finger column, with a poly pad, and
# RESET from the bus regions at the strip's end to a wall of li1 beside them, kept a space
# clear of the contact's pad, then along the up track to the NOR3's contact. Returns the
# wall's x.
proc short_reset {xgate xregion xnor} {
    global rule y
    set half [expr {$rule(contact) / 2.0}]
    short_contact $xgate
    set wall_right [expr {$xgate - $half - $rule(li_encl_dir) - $rule(li_space)}]
    set wall [expr {$wall_right - $rule(li_w) / 2.0}]
    paint_um locali [expr {$wall - $half}] [expr {$y(ncut) - $half}] $wall_right [expr {$y(pcut) + $half}]
    foreach ycut [list $y(ncut) $y(pcut)] {
        paint_um locali [expr {$wall - $half}] [expr {$ycut - $half}] [expr {$xregion + $half}] [expr {$ycut + $half}]
    }
    track_li $wall $xnor $y(up)
    paint_um locali [expr {$xnor - $half}] [expr {$y(low) - $half}] [expr {$xnor + $half}] [expr {$y(up) + $half}]
    return $wall
}

proc build_wchb {name spec} {
    global rule y wchb first
    array set s $spec
    set strips $wchb($s(form))
    array set group $first($s(form))
    set half [expr {$rule(contact) / 2.0}]
    set edges [start_cell $name $spec $strips]
    set left [dict get $edges left]
    set right [dict get $edges right]
    set centre [dict get $edges centre]
    set buses [draw_columns $edges $strips $s(nfet) $s(pfet) {R_E RESET}]
    set wiring [expr {$s(form) eq "short" ? "celem_short_wiring" : "celem_wiring"}]
    set true_rail [$wiring $edges $group(true) $group(true) 1]
    set false_rail [$wiring $edges $group(false) $group(false)]

    # columns and walls of the reset inverter and the NOR3
    set inverter $group(inverter)
    set nor $group(nor)
    foreach {key column} [list reset_b $inverter reset $nor rf1 [expr {$nor + 1}] rf2 [expr {$nor + 4}]] {
        set x($key) [expr {([lindex $left $column] + [lindex $right $column]) / 2.0}]
    }
    set x(rt) [inset_contact_x [lindex $left [expr {$nor + 3}]]]
    set reset_wall [lindex $centre [expr {$inverter + 1}]]
    set le_wall [lindex $centre [expr {$nor + 3}]]
    set rt_wall [dict get $true_rail y_wall]

    # RESET_B contact beside the RESET wall, RESET on the low track to the NOR3's contact
    poly_contact $x(reset) x
    if {$s(form) eq "short"} {
        set reset_wall [short_reset $x(reset_b) [lindex $centre $inverter] $x(reset)]
    } else {
        poly_contact $x(reset_b) y
        track_li $reset_wall $x(reset) $y(low)
    }

    # L_E on met1 at the n-contact height, ep1 at the p-contact height
    met1_bus $y(ncut) [concat [dict get $buses nL_E] $le_wall]
    met1_bus $y(pcut) [dict get $buses pep1]

    # R_T: contact right of the L_E wall, up track to the true-rail output wall
    poly_contact $x(rt) x
    paint_um locali [expr {$x(rt) - $half}] [expr {$y(low) - $half}] \
        [expr {$x(rt) + $half}] [expr {$y(up) + $half}]
    track_li $x(rt) $rt_wall $y(up)

    # R_F: met1 from the NOR3's two contacts to the false-rail C-element's y contact. It
    # crosses the true-rail C-element on a line midway between the low-track met1 and
    # the tabs, which clears the true-rail output's met1.
    set rf_end [dict get $false_rail y]
    foreach key {rf1 rf2} {
        poly_contact $x($key) x
        mcon_m1 $x($key) $y(low)
    }
    set low_top [expr {$y(low) + $half + $rule(m1_encl)}]
    set tab_bottom [expr {$y(pcut) - $half - $rule(m1_encl_dir)}]
    set line_y [expr {($low_top + $tab_bottom) / 2.0}]
    set landing [expr {$half + $rule(m1_encl)}]
    paint_um metal1 [expr {$x(rf1) - $landing}] [expr {$line_y - $half}] \
        [expr {$rf_end + $landing}] [expr {$line_y + $half}]
    foreach xvia [list $x(rf1) $x(rf2) $rf_end] {
        paint_um metal1 [expr {$xvia - $landing}] $y(low) [expr {$xvia + $landing}] [expr {$line_y + $half}]
    }

    # R_E: both C-elements' contacts joined on the low track
    track_li [dict get $true_rail b] [dict get $false_rail b] $y(low)

    # Pins on li1 tracks. The R_F line leaves no room for a via on the up track, so L_E
    # and R_T get a low-track pad out from their walls, far enough from R_F's vias for a
    # via landing of their own.
    if {$s(form) eq "short"} {
        set rx [track_x [track_toward $x(reset_b) nearest]]
        if {$rx - $half < $reset_wall + $half + $rule(li_space)} {
            error "$name: RESET_B pin at $rx is too close to the RESET wall at $reset_wall"
        }
    } else {
        set rx [track_x [track_toward $x(reset_b) left]]
    }
    track_li $rx $x(reset_b) $y(low)
    signal_pin RESET_B $rx $y(low) input

    set clear [expr {2 * ($half + $rule(m1_encl_dir)) + $rule(m1_space)}]
    foreach {pin wall xvia} [list L_E $le_wall $x(rf1) R_T $rt_wall $x(rf2)] {
        set px [track_x [track_toward [expr {$wall - $half}] left]]
        if {$px - $xvia < $clear} {
            error "$name: $pin pin at $px is too close to the R_F via at $xvia"
        }
        track_li $px $wall $y(low)
        signal_pin $pin $px $y(low) output
    }

    foreach {pin wiring} [list L_T $true_rail L_F $false_rail] {
        set middle [expr {([dict get $wiring a1] + [dict get $wiring a2]) / 2.0}]
        signal_pin $pin [track_x [track_toward $middle nearest]] $y(low) input
    }

    set middle [expr {([dict get $true_rail b] + [dict get $false_rail b]) / 2.0}]
    signal_pin R_E [track_x [track_toward $middle nearest]] $y(low) input

    set rf_wall [dict get $false_rail y_wall]
    set fx [track_x [track_toward $rf_wall right]]
    track_li $rf_wall $fx $y(up)
    signal_pin R_F $fx $y(up) output

    # inner nodes and the inverted reset, for benches on a patched layout
    foreach {net xlabel ylabel} [list R_T_N [dict get $true_rail yn_wall] $y(up) \
            R_F_N [dict get $false_rail yn_wall] $y(up) RESET $reset_wall $y(low)] {
        box_um [expr {$xlabel - $half}] [expr {$ylabel - $half}] [expr {$xlabel + $half}] [expr {$ylabel + $half}]
        label $net c locali
    }

    order_ports {L_E L_F L_T RESET_B R_E R_F R_T VGND VNB VPB VPWR}
    save $name
}

foreach name [lsort [array names sizing]] {
    build_wchb ovt_wchb_$name $sizing($name)
}

write_views [lmap name [lsort [array names sizing]] {string cat ovt_wchb_ $name}]

quit -noprompt
