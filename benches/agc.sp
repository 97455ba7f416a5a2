piazza-sine amplitude loop gain on the running oscillator
.option num_threads=1

.param vdd=1.8 itune=8e-6 range_h=1 f_target=0 iref=10e-6
.param inject=0.5e-3

* expected frequency from the typical tuning law, for tones, run length and step only
.param fexp={690e3 * (itune / 8e-6) ** 0.55 * (range_h > 0.5 ? 1 : 0.25)}

* Range L crosses over lower in f0 and settles from the preset in about 300 cycles at ss,
* so it starts its tones there and an octave lower. The post fits the second half of the run.
* Range L runs 800 cycles at 25 points a cycle to save CPU time, since its margin is 82 to 95 deg.
* Against 1000 cycles at 50 points the margin at 0.5 uA moved by 0.8 deg at ss_cold and 0.1 deg
* at ff_hot, nearly all of it from the shorter record.
.param divisor={range_h > 0.5 ? 80 : 160}
.param settle={range_h > 0.5 ? 150 : 300}
.param cycles={range_h > 0.5 ? 400 : 800}
.param points={range_h > 0.5 ? 40 : 25}
.param tsettle={settle / fexp}
.param fbase={fexp / divisor}
.csparam tstop={cycles / fexp}
.csparam tstep={1 / (fexp * points)}

vdd vdd 0 {vdd}
vss vss 0 0
iitune 0 itune {itune}
ritune itune 0 1g
citune itune 0 1p
iiref 0 iref {iref}
riref iref 0 1g
ciref iref 0 1p
vrange rangesource 0 {range_h * vdd}
rrange rangesource range 1k

* the macro as in its top level, with the amplitude loop cut between ctrlo and ctrli
xbias vdd vss itune iref ia iba iagc ibuf1 ibuf2 ivcm idet bias
xref vdd vss x vref ivcm xdrive xdrive vcm
xcore vdd vss y x z vref ia ibt ibl vdd cccta
xbank vdd vss y z range capbank
xloop vdd vss v1 iba iagc idet range ibt ibl ctrlo ctrli y z x vref agc
xbuf1 vdd vss y v1 ibuf1 buffer
xbuf2 vdd vss z v2 ibuf2 buffer
cwv1 v1 vss 30f
cwv2 v2 vss 20f
cwvref vref vss 30f
cload1 v1 0 5p
cload2 v2 0 5p

* Series voltage injection into ctrli, which is a gate only, so the voltage loop gain is the
* whole loop gain. Four tones an octave apart start once the loop has settled, and the post
* fits them over the second half of the run, two and a half periods of the lowest tone.
vinj1 ctrli inj1 dc 0 sin(0 {inject} {fbase} {tsettle})
vinj2 inj1 inj2 dc 0 sin(0 {inject} {2 * fbase} {tsettle})
vinj3 inj2 inj3 dc 0 sin(0 {inject} {4 * fbase} {tsettle})
vinj4 inj3 ctrlo dc 0 sin(0 {inject} {8 * fbase} {tsettle})

.ic v(y)={0.79 + 0.08}
* The operating point leaves CTRLO on the low clamp, and from there the integrator slews for
* 150 to 300 cycles, into the tones. Start it from the power-up preset instead.
.ic v(ctrlo)={vdd / 2}

.control
save v(ctrli) v(ctrlo) v(v1)
tran $&tstep $&tstop 0 $&tstep
wrdata agc.txt v(ctrli) v(ctrlo)
.endc
.end
