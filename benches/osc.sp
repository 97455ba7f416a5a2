piazza-sine oscillator started from a supply ramp
.include ../cells/piazza_sine.spice
.option num_threads=1

.param vdd=1.8 itune=8e-6 range_h=1 f_target=0 iref=10e-6
.param cycles=200 points=40 tramp=5e-6

* expected frequency from the typical tuning law, for run length and step only
.param fexp={690e3 * (itune / 8e-6) ** 0.55 * (range_h > 0.5 ? 1 : 0.25)}
.csparam tstop={tramp+cycles/fexp}
.csparam tstep={1/(fexp*points)}
.csparam tavg={tramp+(cycles-20)/fexp}

* supply and references, ramped together from rest
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
iitune 0 itune pwl(0 0 {tramp} {itune})
ritune itune 0 1g
citune itune 0 1p
iiref 0 iref pwl(0 0 {tramp} {iref})
riref iref 0 1g
ciref iref 0 1p

* range pin through 1 kohm with finite edges
vrange rangesource 0 pwl(0 0 {tramp} {range_h * vdd})
rrange rangesource range 1k

xdut vdd vss itune iref range v1 v2 piazza_sine
cload1 v1 0 5p
cload2 v2 0 5p

.control
save v(v1) v(v2) v(vdd) i(vdd) @m.xdut.xbuf1.xsink.msky130_fd_pr__nfet_01v8[vdsat]
tran $&tstep $&tstop 0 $&tstep
meas tran idd_avg avg i(vdd) from=$&tavg to=$&tstop
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
let sink_vdsat = @m.xdut.xbuf1.xsink.msky130_fd_pr__nfet_01v8[vdsat]
wrdata osc.txt v(v1) v(v2) v(vdd) sink_vdsat
.endc
.end
