* Ring of five ovt_celem2 buffers (A and B tied) closed by one inverter

.include celem2.spice
.temp 85

Vdd vdd 0 1.8

X1 s0 s0 0 0 vdd vdd s1 celem2 lmn={lmn} lmp={lmp} lfn={lfn} lfp={lfp} lin={lin} lip={lip}
X2 s1 s1 0 0 vdd vdd s2 celem2 lmn={lmn} lmp={lmp} lfn={lfn} lfp={lfp} lin={lin} lip={lip}
X3 s2 s2 0 0 vdd vdd s3 celem2 lmn={lmn} lmp={lmp} lfn={lfn} lfp={lfp} lin={lin} lip={lip}
X4 s3 s3 0 0 vdd vdd s4 celem2 lmn={lmn} lmp={lmp} lfn={lfn} lfp={lfp} lin={lin} lip={lip}
X5 s4 s4 0 0 vdd vdd s5 celem2 lmn={lmn} lmp={lmp} lfn={lfn} lfp={lfp} lin={lin} lip={lip}
X6 s5 0 0 vdd vdd s0 ring_inv lin={lin} lip={lip}

* start with one edge at the first stage
.ic v(s0)=1.8 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0

* two periods of start-up, then three measured
.tran 5p {tstop} 0 {tmax}
.meas tran t_first when v(s5)=0.9 rise=3
.meas tran t_last when v(s5)=0.9 rise=6
.meas tran period param='(t_last-t_first)/3'
