piazza-sine frequency at one tuning current and range
.include ../cells/piazza_sine.spice
.option num_threads=1

.param vdd=1.8 itune=8e-6 range_h=1 f_target=0 iref=10e-6
.param points=32 tramp=5e-6

* At the bottom of the tuning range the start is slow at the ss corners, so the record is longer.
.param cycles={itune < 1e-6 ? 400 : 250}

* expected frequency from the typical tuning law, for run length and step only
.param fexp={690e3 * (itune / 8e-6) ** 0.55 * (range_h > 0.5 ? 1 : 0.25)}
.csparam tstop={tramp+cycles/fexp}
.csparam tstep={1/(fexp*points)}

* supply and references, ramped from rest
* The ramp lets the amplitude loop start from its own preset. From an operating point the
* integrator sat on its low clamp and slewed for hundreds of cycles, longest at 0.5 ua.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
iitune 0 itune pwl(0 0 {tramp} {itune})
ritune itune 0 1g
citune itune 0 1p
iiref 0 iref pwl(0 0 {tramp} {iref})
riref iref 0 1g
ciref iref 0 1p
vrange rangesource 0 pwl(0 0 {tramp} {range_h * vdd})
rrange rangesource range 1k

xdut vdd vss itune iref range v1 v2 piazza_sine
cload1 v1 0 5p
cload2 v2 0 5p

.control
save v(v1) v(v2)
tran $&tstep $&tstop 0 $&tstep
wrdata tune.txt v(v1) v(v2)
.endc
.end
