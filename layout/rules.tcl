# ovtempo template and drawing rules, in um
#
# Band edges were measured on the kit's sky130_fd_sc_hd cells so that our cells abut
# any of them. Drawing rules are the kit's minimums that the generators build on.

array set rule {
    height          2.72
    site            0.46

    vgnd_m1_y1     -0.24
    vgnd_m1_y2      0.24
    vpwr_m1_y1      2.48
    vpwr_m1_y2      2.96
    vgnd_li_y1     -0.085
    vgnd_li_y2      0.085
    vpwr_li_y1      2.635
    vpwr_li_y2      2.805

    nwell_out       0.19
    nwell_y1        1.305
    nwell_y2        2.91
    nsdm_y1        -0.19
    nsdm_y2         1.015
    psdm_y1         1.355
    psdm_y2         2.91
    hvtp_y1         1.25
    hvtp_y2         2.72

    track_x0        0.23
    track_dx        0.46
    track_y0        0.17
    track_dy        0.34
    pin_size        0.17

    hvtp_space      0.38
    lvtn_grow       0.18
    gate_side       0.56
    lvt_gate_top    2.16
    ndiff_to_nwell  0.34
    finger_w        0.5
    ndiff_y         0.39
    pdiff_y         1.625
    ncut_y          0.76
    pcut_y          1.95

    poly_w          0.15
    poly_space      0.21
    poly_endcap     0.13
    poly_to_diff    0.075
    poly_to_edge    0.105
    diff_ext        0.25
    diff_space      0.27
    contact         0.17
    contact_space   0.17
    contact_to_gate 0.055
    diff_encl       0.04
    diff_encl_dir   0.06
    poly_encl       0.05
    poly_encl_dir   0.08
    pc_to_ndiff     0.19
    pc_to_pdiff     0.235
    li_w            0.17
    li_space        0.17
    li_encl_dir     0.08
    li_min_area     0.0561
    m1_w            0.14
    m1_space        0.14
    m1_encl         0.03
    m1_encl_dir     0.06
    mcon_space      0.19
}

# Magic internal units (0.005 um) for a length in um
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

# x and y of li1 track i, j
proc track_x {i} {
    global rule
    return [expr {$rule(track_x0) + $i * $rule(track_dx)}]
}

proc track_y {j} {
    global rule
    return [expr {$rule(track_y0) + $j * $rule(track_dy)}]
}
