* inv_1 at typ, the second simulation of char's figures: slew 0.3294 ns, load 64.8 fF, both edges in one transient
.lib cornerMOSlv.lib mos_tt
.include inv_1.spice
.temp 25
.param supply=1.2 slew=0.3294n load=64.8f
.param ramp='slew/0.6'

xinv a y vdd vss vnw vpw inv_1
vdd vdd 0 {supply}
vss vss 0 0
vnw vnw 0 {supply}
vpw vpw 0 0
va a 0 pulse(0 {supply} 1n {ramp} {ramp} 6n 20n)
cy y 0 {load}

* power from the two supplies at vdd, and leakage from every source
bpower power 0 v='-supply*(i(vdd) + i(vnw))'
bleakage leakage 0 v='-(supply*(i(vdd) + i(vnw)) + v(a)*i(va))'

.control
set num_threads=1
tran 1p 14n
meas tran fall_delay trig v(a) val=.6 rise=1 targ v(y) val=.6 fall=1
meas tran rise_delay trig v(a) val=.6 fall=1 targ v(y) val=.6 rise=1
meas tran fall_slew trig v(y) val=.96 fall=1 targ v(y) val=.24 fall=1
meas tran rise_slew trig v(y) val=.24 rise=1 targ v(y) val=.96 rise=1
meas tran charge_up integ i(va) from=0.5n to=6.5n
meas tran charge_down integ i(va) from=6.5n to=14n
meas tran energy_up integ v(power) from=0.5n to=6.5n
meas tran energy_down integ v(power) from=6.5n to=14n
dc va 0 1.2 1.2
meas dc leakage_low find v(leakage) at=0
meas dc leakage_high find v(leakage) at=1.2
.endc
.end
