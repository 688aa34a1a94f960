* INV_X1 delays at 0.05 ns input slew and 0.02 pF load

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include INV_X1.spice

.temp 27
.param vdd=1.2
.param slew=0.05n
.param load=0.02p

* The ramp runs from rail to rail, so its 20-80 % slew is 0.6 of its length.
.param ramp={slew/0.6}

xdut a y vdd 0 INV_X1
vvdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
cload y 0 {load}

.tran 1p 7n 0 1p

* delays at 50 %
.meas tran rise_delay trig v(a) val={0.5*vdd} fall=1 targ v(y) val={0.5*vdd} rise=1
.meas tran fall_delay trig v(a) val={0.5*vdd} rise=1 targ v(y) val={0.5*vdd} fall=1

* output slews from 20 to 80 %
.meas tran rise_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.meas tran fall_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1

.end
