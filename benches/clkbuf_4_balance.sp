exsyl_clkbuf_4 edge balance, 0.0966 ns ramp into 40 fF

* the input ramps over 0.161 ns from 0 to vdd, which is 0.0966 ns from 20% to 80%
Vsupply vdd 0 {vdd}
Vinput a 0 pwl(0 0 1n 0 1.161n {vdd} 3n {vdd} 3.161n 0)
Xdut a x vdd 0 exsyl_clkbuf_4
Cload x 0 40f

.tran 1p 5n

.meas tran tplh trig v(a) val='vdd/2' rise=1 targ v(x) val='vdd/2' rise=1
.meas tran tphl trig v(a) val='vdd/2' fall=1 targ v(x) val='vdd/2' fall=1
.meas tran trise trig v(x) val='0.2*vdd' rise=1 targ v(x) val='0.8*vdd' rise=1
.meas tran tfall trig v(x) val='0.8*vdd' fall=1 targ v(x) val='0.2*vdd' fall=1
.meas tran delay_mismatch_pct param='100*abs(tplh-tphl)/((tplh+tphl)/2)'
.meas tran slew_mismatch_pct param='100*abs(trise-tfall)/((trise+tfall)/2)'

.end
