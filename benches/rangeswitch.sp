piazza-sine range changes while running
.include ../cells/piazza_sine.spice
.option num_threads=1

.param vdd=1.8 itune=8e-6 range_h=1 f_target=0 iref=10e-6
.param tramp=5e-6 cycles=150 tedge=20e-9

* expected frequencies from the typical tuning law, for segment lengths and step only
.param fhigh={690e3 * (itune / 8e-6) ** 0.55}
.param flow={fhigh / 4}
.param tlow={tramp + cycles / fhigh}
.param thigh={tlow + cycles / flow}
.csparam tstop={thigh + cycles / fhigh}
.csparam tstep={1 / (fhigh * 40)}

* recorded from after the supply ramp, so the pin's own rise is not read as a change
.csparam tsave={2 * tramp}

* supply and references, ramped together from rest
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
iitune 0 itune pwl(0 0 {tramp} {itune})
ritune itune 0 1g
citune itune 0 1p
iiref 0 iref pwl(0 0 {tramp} {iref})
riref iref 0 1g
ciref iref 0 1p

* the powered-up range (H in the row), the other one after the first segment, back after the second
.param first={range_h * vdd} second={(1 - range_h) * vdd}
vrange rangesource 0 pwl(0 0 {tramp} {first} {tlow} {first} {tlow + tedge} {second} {thigh} {second} {thigh + tedge} {first})
rrange rangesource range 1k

xdut vdd vss itune iref range v1 v2 piazza_sine
cload1 v1 0 5p
cload2 v2 0 5p

.control
save v(v1) v(range)
tran $&tstep $&tstop $&tsave $&tstep
wrdata rangeswitch.txt v(v1) v(range)
.endc
.end
