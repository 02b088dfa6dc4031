* ovtempo hold: 5 uA for 5 ns into a C-element's inner node while its inputs disagree

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Inputs agree at the operating point, which sets Y, and one of them moves at 1 ns.
vhigh high 0 {vdd}
vlow low 0 0
vfall fall 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vrise rise 0 pwl(0 0 1n 0 1.1n {vdd})

* ovt_celem2_ref
xref_y1_a1b0 high fall vgnd vgnd vpwr vpwr y_ref_y1_a1b0 ovt_celem2_ref
xref_y1_a0b1 fall high vgnd vgnd vpwr vpwr y_ref_y1_a0b1 ovt_celem2_ref
xref_y0_a1b0 rise low vgnd vgnd vpwr vpwr y_ref_y0_a1b0 ovt_celem2_ref
xref_y0_a0b1 low rise vgnd vgnd vpwr vpwr y_ref_y0_a0b1 ovt_celem2_ref

* pulses into Y_N while Y is high, out of it while Y is low
iref_y1_a1b0 0 xref_y1_a1b0.Y_N pulse(0 5u 5n 10p 10p 5n)
iref_y1_a0b1 0 xref_y1_a0b1.Y_N pulse(0 5u 5n 10p 10p 5n)
iref_y0_a1b0 xref_y0_a1b0.Y_N 0 pulse(0 5u 5n 10p 10p 5n)
iref_y0_a0b1 xref_y0_a0b1.Y_N 0 pulse(0 5u 5n 10p 10p 5n)

* ovt_celem2_lowvar
xlowvar_y1_a1b0 high fall vgnd vgnd vpwr vpwr y_lowvar_y1_a1b0 ovt_celem2_lowvar
xlowvar_y1_a0b1 fall high vgnd vgnd vpwr vpwr y_lowvar_y1_a0b1 ovt_celem2_lowvar
xlowvar_y0_a1b0 rise low vgnd vgnd vpwr vpwr y_lowvar_y0_a1b0 ovt_celem2_lowvar
xlowvar_y0_a0b1 low rise vgnd vgnd vpwr vpwr y_lowvar_y0_a0b1 ovt_celem2_lowvar

ilowvar_y1_a1b0 0 xlowvar_y1_a1b0.Y_N pulse(0 5u 5n 10p 10p 5n)
ilowvar_y1_a0b1 0 xlowvar_y1_a0b1.Y_N pulse(0 5u 5n 10p 10p 5n)
ilowvar_y0_a1b0 xlowvar_y0_a1b0.Y_N 0 pulse(0 5u 5n 10p 10p 5n)
ilowvar_y0_a0b1 xlowvar_y0_a0b1.Y_N 0 pulse(0 5u 5n 10p 10p 5n)

* ovt_wchb_ref: the true rail's C-element, with L_T as A, R_E as B and R_T as Y. L_F is
* held low, so no token comes on the false rail, and RESET_B high, as after reset.
xwchb_ref_y1_a1b0 le_wchb_ref_y1_a1b0 low high high fall rf_wchb_ref_y1_a1b0 rt_wchb_ref_y1_a1b0 vgnd vgnd vpwr vpwr ovt_wchb_ref
xwchb_ref_y1_a0b1 le_wchb_ref_y1_a0b1 low fall high high rf_wchb_ref_y1_a0b1 rt_wchb_ref_y1_a0b1 vgnd vgnd vpwr vpwr ovt_wchb_ref
xwchb_ref_y0_a1b0 le_wchb_ref_y0_a1b0 low rise high low rf_wchb_ref_y0_a1b0 rt_wchb_ref_y0_a1b0 vgnd vgnd vpwr vpwr ovt_wchb_ref
xwchb_ref_y0_a0b1 le_wchb_ref_y0_a0b1 low low high rise rf_wchb_ref_y0_a0b1 rt_wchb_ref_y0_a0b1 vgnd vgnd vpwr vpwr ovt_wchb_ref

* pulses into R_T_N while R_T is high, out of it while R_T is low
iwchb_ref_y1_a1b0 0 xwchb_ref_y1_a1b0.R_T_N pulse(0 5u 5n 10p 10p 5n)
iwchb_ref_y1_a0b1 0 xwchb_ref_y1_a0b1.R_T_N pulse(0 5u 5n 10p 10p 5n)
iwchb_ref_y0_a1b0 xwchb_ref_y0_a1b0.R_T_N 0 pulse(0 5u 5n 10p 10p 5n)
iwchb_ref_y0_a0b1 xwchb_ref_y0_a0b1.R_T_N 0 pulse(0 5u 5n 10p 10p 5n)

* ovt_wchb_lowvar
xwchb_lowvar_y1_a1b0 le_wchb_lowvar_y1_a1b0 low high high fall rf_wchb_lowvar_y1_a1b0 rt_wchb_lowvar_y1_a1b0 vgnd vgnd vpwr vpwr ovt_wchb_lowvar
xwchb_lowvar_y1_a0b1 le_wchb_lowvar_y1_a0b1 low fall high high rf_wchb_lowvar_y1_a0b1 rt_wchb_lowvar_y1_a0b1 vgnd vgnd vpwr vpwr ovt_wchb_lowvar
xwchb_lowvar_y0_a1b0 le_wchb_lowvar_y0_a1b0 low rise high low rf_wchb_lowvar_y0_a1b0 rt_wchb_lowvar_y0_a1b0 vgnd vgnd vpwr vpwr ovt_wchb_lowvar
xwchb_lowvar_y0_a0b1 le_wchb_lowvar_y0_a0b1 low low high rise rf_wchb_lowvar_y0_a0b1 rt_wchb_lowvar_y0_a0b1 vgnd vgnd vpwr vpwr ovt_wchb_lowvar

iwchb_lowvar_y1_a1b0 0 xwchb_lowvar_y1_a1b0.R_T_N pulse(0 5u 5n 10p 10p 5n)
iwchb_lowvar_y1_a0b1 0 xwchb_lowvar_y1_a0b1.R_T_N pulse(0 5u 5n 10p 10p 5n)
iwchb_lowvar_y0_a1b0 xwchb_lowvar_y0_a1b0.R_T_N 0 pulse(0 5u 5n 10p 10p 5n)
iwchb_lowvar_y0_a0b1 xwchb_lowvar_y0_a0b1.R_T_N 0 pulse(0 5u 5n 10p 10p 5n)

* R_F starts low. With R_E high and L_F low the false rail's C-element keeps either value,
* and left alone the operating point set R_F high in ovt_wchb_lowvar, which is no legal code.
.ic v(rf_wchb_ref_y1_a1b0)=0 v(rf_wchb_ref_y1_a0b1)=0
.ic v(rf_wchb_lowvar_y1_a1b0)=0 v(rf_wchb_lowvar_y1_a0b1)=0

.tran 10p 13n

* output share of the held rail, 2 ns after the pulse ends at 10.02 ns
.meas tran celem2_ref_y1_a1b0 find par('v(y_ref_y1_a1b0)/v(vpwr)') at=12.02n
.meas tran celem2_ref_y1_a0b1 find par('v(y_ref_y1_a0b1)/v(vpwr)') at=12.02n
.meas tran celem2_ref_y0_a1b0 find par('1 - v(y_ref_y0_a1b0)/v(vpwr)') at=12.02n
.meas tran celem2_ref_y0_a0b1 find par('1 - v(y_ref_y0_a0b1)/v(vpwr)') at=12.02n
.meas tran celem2_lowvar_y1_a1b0 find par('v(y_lowvar_y1_a1b0)/v(vpwr)') at=12.02n
.meas tran celem2_lowvar_y1_a0b1 find par('v(y_lowvar_y1_a0b1)/v(vpwr)') at=12.02n
.meas tran celem2_lowvar_y0_a1b0 find par('1 - v(y_lowvar_y0_a1b0)/v(vpwr)') at=12.02n
.meas tran celem2_lowvar_y0_a0b1 find par('1 - v(y_lowvar_y0_a0b1)/v(vpwr)') at=12.02n
.meas tran wchb_ref_y1_a1b0 find par('v(rt_wchb_ref_y1_a1b0)/v(vpwr)') at=12.02n
.meas tran wchb_ref_y1_a0b1 find par('v(rt_wchb_ref_y1_a0b1)/v(vpwr)') at=12.02n
.meas tran wchb_ref_y0_a1b0 find par('1 - v(rt_wchb_ref_y0_a1b0)/v(vpwr)') at=12.02n
.meas tran wchb_ref_y0_a0b1 find par('1 - v(rt_wchb_ref_y0_a0b1)/v(vpwr)') at=12.02n
.meas tran wchb_lowvar_y1_a1b0 find par('v(rt_wchb_lowvar_y1_a1b0)/v(vpwr)') at=12.02n
.meas tran wchb_lowvar_y1_a0b1 find par('v(rt_wchb_lowvar_y1_a0b1)/v(vpwr)') at=12.02n
.meas tran wchb_lowvar_y0_a1b0 find par('1 - v(rt_wchb_lowvar_y0_a1b0)/v(vpwr)') at=12.02n
.meas tran wchb_lowvar_y0_a0b1 find par('1 - v(rt_wchb_lowvar_y0_a0b1)/v(vpwr)') at=12.02n

.end
