piazza-sine amplitude loop opened at ctrlo, from power-up, with a stepped sine on y
.include ../../cells/piazza_sine.spice
.option num_threads=1

.param vdd=1.8 itune=8e-6 range_h=1 iref=10e-6
.param points=20 segment=24 tramp=5e-6

* expected frequency from the typical tuning law, for the stimulus and step only
.param fexp={690e3 * (itune / 8e-6) ** 0.55 * (range_h > 0.5 ? 1 : 0.25)}

* The holds and the integrator slew scale with IAGC, so the power-up run and the start of the
* sine scale with 1/ITUNE below 8 uA, and with the larger capacitors of range L.
.param slow={max(1, 8e-6 / itune) * (range_h > 0.5 ? 1 : 2)}
.param tsine={tramp + 15e-6 * slow}
.param tperiod={1 / fexp}
.param tsegment={segment / fexp}

* sine amplitudes at y, relative to VDD/18 over a follower gain of 0.98
* The first segment is twice as long, because side2 charges under the held integrator
* capacitor from power-up. The fifth steps down, for the droop, and the small amplitude comes
* last and three segments long, so that the steps near balance fix the integrator capacitance
* and side2 comes close to its level before the end.
.param aref={vdd / 18 / 0.98}
.param a1={aref} a2={0.9 * aref} a3={1.1 * aref} a4={1.4 * aref} a5={aref} a6={0.6 * aref}
.param t1={tsine} t2={tsine + 2 * tsegment} t3={tsine + 3 * tsegment} t4={tsine + 4 * tsegment}
.param t5={tsine + 5 * tsegment} t6={tsine + 6 * tsegment} t7={tsine + 9 * tsegment}

* ctrli swept over the steering window after the amplitude segments
.param tsweep={t7 + 10 * tperiod}

.csparam tstop_power={tramp + 80e-6 * slow}
.csparam tstep_power={80e-6 * slow / 1000}
.csparam tstop={tsweep}
.csparam tstep={tperiod / points}
.csparam sine_start={t1}
.csparam segment_s={tsegment}
.csparam sweep_start={t7}
.csparam sweep_stop={tsweep}
.csparam period_s={tperiod}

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

* The amplitude loop with its bias, references and V1 buffer as in the top level, with the loop
* cut at ctrlo. The core is left out, and its two tail diodes load IBT and IBL, because y and z
* are held and a core in the run doubled its time.
xbias vdd vss itune iref ia iba iagc ibuf1 ibuf2 ivcm idet bias
xref vdd vss x vref ivcm xdrive xdrive vcm
xloop vdd vss v1 iba iagc idet range ibt ibl ctrlo ctrli y z x vref agc
xbuf1 vdd vss y v1 ibuf1 buffer
cwv1 v1 vss 30f
cwvref vref vss 30f
cload1 v1 0 5p
ria ia vdd 100k
ribuf2 ibuf2 vdd 100k
vsenset ibt_core ibt dc 0
vsensel ibl_core ibl dc 0
xtaild ibt_core ibt_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the core's IBT diode
xtailld ibl_core ibl_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as its IBL diode
cy y 0 10p $ near C1 of range H, for the start offset

* stepped sine on y about x, z at vref
eyrest yrest 0 x 0 1
* The table ends on a flat pair, because a B-source pwl extends its last slope.
bysine ydrive yrest v = pwl(time, 0, 0, {t1}, 0, {t1 + tperiod}, {a1}, {t2}, {a1}, {t2 + tperiod}, {a2}, {t3}, {a2}, {t3 + tperiod}, {a3},
+ {t4}, {a3}, {t4 + tperiod}, {a4}, {t5}, {a4}, {t5 + tperiod}, {a5}, {t6}, {a5}, {t6 + tperiod}, {a6}, {2 * tsweep}, {a6})
+ * sin(6.283185307 * {fexp} * time) * v(sine_on)
vsine sine_on 0 dc 1
* y floats in the power-up run, so the hold sets its start offset
rforce ydrive y 1g
ezrest z 0 vref 0 1

* ctrlo held through rhold for the integrator current, free when rhold is large
* The hold ramps with the supply. Held at VDD/2 from the start, it left the integrator capacitor
* charged to VDD/2, and side2 took over 60 cycles at ss_cold to charge it down from its own bias.
vctrlo hold_source 0 pwl(0 0 {tramp} {vdd / 2})
rhold hold_source ctrlo 1g
vctrli ctrli 0 pwl(0 {vdd / 2} {t7} {vdd / 2} {t7 + tperiod} {vdd * 14 / 36} {tsweep} {vdd * 24 / 36})

.control
echo "sine_start = $&sine_start"
echo "segment_s = $&segment_s"
echo "sweep_start = $&sweep_start"
echo "sweep_stop = $&sweep_stop"
echo "period_s = $&period_s"
save v(ctrlo) v(y) v(x) v(v1) i(vctrlo) i(vsenset) i(vsensel) v(ctrli) v(xloop.release) v(xloop.release2)
+ v(xloop.top_hold) v(xloop.bottom_hold) v(xloop.side2) v(xloop.kick) v(xloop.tap14) v(xloop.tap23)

* power-up with ctrlo free and y flat: holds, preset and the fall onto the low clamp
alter vsine dc = 0
tran $&tstep_power $&tstop_power 0 $&tstep_power
let offset = v(y) - v(x)
wrdata power.txt v(xloop.release) v(xloop.release2) v(ctrlo) offset v(xloop.tap14) v(xloop.tap23) v(xloop.side2)

* integrator current with ctrlo held at mid window, for each sine amplitude
alter vsine dc = 1
alter rhold = 1
alter rforce = 1m
tran $&tstep $&tstop 0 $&tstep
let half = (v(xloop.top_hold) - v(xloop.bottom_hold)) / 2
let integ = i(vctrlo)
let ibt_a = -i(vsenset)
let ibl_a = -i(vsensel)
wrdata steps.txt v(y) v(x) v(v1) half integ v(xloop.side2) v(ctrli) ibt_a ibl_a

.endc
.end
