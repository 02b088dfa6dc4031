* Ring of eight ovt_wchb stages with two tokens, filled in by wchb_ring.py

.option scale=1e-6
.lib "${models}" ${corner}
.include "${netlist}"
.temp 85

vdd vdd 0 1.8

* nets tk, fk and ek are the R_T, R_F and L_E of stage k, and RESET_B is held high
x0 e0 f7 t7 vdd e1 f0 t0 0 0 vdd vdd ${cell}
x1 e1 f0 t0 vdd e2 f1 t1 0 0 vdd vdd ${cell}
x2 e2 f1 t1 vdd e3 f2 t2 0 0 vdd vdd ${cell}
x3 e3 f2 t2 vdd e4 f3 t3 0 0 vdd vdd ${cell}
x4 e4 f3 t3 vdd e5 f4 t4 0 0 vdd vdd ${cell}
x5 e5 f4 t4 vdd e6 f5 t5 0 0 vdd vdd ${cell}
x6 e6 f5 t5 vdd e7 f6 t6 0 0 vdd vdd ${cell}
x7 e7 f6 t6 vdd e0 f7 t7 0 0 vdd vdd ${cell}

* 2 fF on every stage output
ct0 t0 0 2f
cf0 f0 0 2f
ce0 e0 0 2f
ct1 t1 0 2f
cf1 f1 0 2f
ce1 e1 0 2f
ct2 t2 0 2f
cf2 f2 0 2f
ce2 e2 0 2f
ct3 t3 0 2f
cf3 f3 0 2f
ce3 e3 0 2f
ct4 t4 0 2f
cf4 f4 0 2f
ce4 e4 0 2f
ct5 t5 0 2f
cf5 f5 0 2f
ce5 e5 0 2f
ct6 t6 0 2f
cf6 f6 0 2f
ce6 e6 0 2f
ct7 t7 0 2f
cf7 f7 0 2f
ce7 e7 0 2f

* a 1 in stage 0, a 0 in stage 4, every other stage empty
.ic v(t0)=1.8 v(f0)=0 v(e0)=0 v(x0.r_t_n)=0 v(x0.r_f_n)=1.8
.ic v(t1)=0 v(f1)=0 v(e1)=1.8 v(x1.r_t_n)=1.8 v(x1.r_f_n)=1.8
.ic v(t2)=0 v(f2)=0 v(e2)=1.8 v(x2.r_t_n)=1.8 v(x2.r_f_n)=1.8
.ic v(t3)=0 v(f3)=0 v(e3)=1.8 v(x3.r_t_n)=1.8 v(x3.r_f_n)=1.8
.ic v(t4)=0 v(f4)=1.8 v(e4)=0 v(x4.r_t_n)=1.8 v(x4.r_f_n)=0
.ic v(t5)=0 v(f5)=0 v(e5)=1.8 v(x5.r_t_n)=1.8 v(x5.r_f_n)=1.8
.ic v(t6)=0 v(f6)=0 v(e6)=1.8 v(x6.r_t_n)=1.8 v(x6.r_f_n)=1.8
.ic v(t7)=0 v(f7)=0 v(e7)=1.8 v(x7.r_t_n)=1.8 v(x7.r_f_n)=1.8

.end
