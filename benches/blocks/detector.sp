amplitude loop detector, steering direction and power-up rest
.option num_threads=1

.param vdd=1.8 itune=8e-6 tramp=5e-6 idet=6e-6
.csparam iba_nominal={itune / 4}

* supply from rest
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* bias currents sunk from the pins
* The shunt on IBA and IAGC is 1 Gohm, because 10 Meg at 1.2 v would draw more
* than IAGC itself at ITUNE 0.5 uA.
iiba iba 0 pwl(0 0 {tramp} {itune / 4})
riba iba 0 1g
ciba iba 0 1p
iiagc iagc 0 pwl(0 0 {tramp} {itune / 8})
riagc iagc 0 1g
ciagc iagc 0 1p
iidet idet 0 pwl(0 0 {tramp} {idet})
ridet idet 0 1g
cidet idet 0 1p

* range pin through 1 kohm
vrange rangesource 0 pwl(0 0 {tramp} {vdd})
rrange rangesource range 1k

* V1 through 100 ohm
vin v1source 0 sin(0.4 0.1 200e3)
rin v1source v1 100

* IBT and IBL loads, the diodes of cccta
vibt ibt_load ibt 0
xibt ibt_load ibt_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibl ibl_load ibl 0
xibl ibl_load ibl_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xagc vdd 0 v1 iba iagc idet range ibt ibl ctrl ctrl y z x vref agc
vxy x 0 0.79
vvref vref 0 0.79
cy y 0 10p
cz z 0 10p

.control
save v(xagc.top_hold) v(xagc.bottom_hold) v(xagc.tap9) v(xagc.tap5) v(ctrl) i(vibt) i(vibl)

* held amplitude at 200 kHz, range H, ITUNE 8 uA
tran 20n 300u 0 20n uic
meas tran top avg v(xagc.top_hold) from=200u to=300u
meas tran bottom avg v(xagc.bottom_hold) from=200u to=300u
meas tran tapref avg v(xagc.tap9) from=200u to=300u
meas tran tapmid avg v(xagc.tap5) from=200u to=300u
let held_200k_mv = 500 * (top - bottom)
let ref_mv = 500 * (tapref - tapmid)
print held_200k_mv ref_mv

* 800 kHz
alter @vin[sin] = [ 0.4 0.1 800e3 ]
tran 5n 100u 0 5n uic
meas tran top avg v(xagc.top_hold) from=60u to=100u
meas tran bottom avg v(xagc.bottom_hold) from=60u to=100u
let held_800k_mv = 500 * (top - bottom)
print held_800k_mv

* 50 kHz, range L, ITUNE 0.5 uA
alter @vin[sin] = [ 0.4 0.1 50e3 ]
alter @vrange[pwl] = [ 0 0 5e-6 0 ]
alter @iiba[pwl] = [ 0 0 5e-6 0.125e-6 ]
alter @iiagc[pwl] = [ 0 0 5e-6 0.0625e-6 ]
tran 100n 2m 0 100n uic
meas tran top avg v(xagc.top_hold) from=1.6m to=2m
meas tran bottom avg v(xagc.bottom_hold) from=1.6m to=2m
let held_50k_l_mv = 500 * (top - bottom)
print held_50k_l_mv

* static reference, the top on a flat 0.5 V and the bottom on a flat 0.3 V
alter @vrange[pwl] = [ 0 0 5e-6 1.8 ]
alter @iiba[pwl] = [ 0 0 5e-6 2e-6 ]
alter @iiagc[pwl] = [ 0 0 5e-6 1e-6 ]
alter @vin[sin] = [ 0.5 0 200e3 ]
tran 20n 100u 0 20n uic
meas tran top avg v(xagc.top_hold) from=90u to=100u
set top_dc = $&top
alter @vin[sin] = [ 0.3 0 200e3 ]
tran 20n 100u 0 20n uic
meas tran bottom avg v(xagc.bottom_hold) from=90u to=100u
let held_dc_mv = 500 * ($top_dc - bottom)
print held_dc_mv

* steering direction at 200 kHz
alter @vin[sin] = [ 0.4 0.11 200e3 ]
tran 50n 6m 0 50n uic
meas tran ibt avg i(vibt) from=5.9m to=6m
let ibt_share_110 = ibt / iba_nominal
print ibt_share_110
alter @vin[sin] = [ 0.4 0.09 200e3 ]
tran 40n 400u 0 40n uic
meas tran ibt avg i(vibt) from=350u to=400u
let ibt_share_90 = ibt / iba_nominal
print ibt_share_90

* power-up with V1 flat
alter @vin[sin] = [ 0.4 0 200e3 ]
tran 20n 40u 0 20n uic
meas tran ibt avg i(vibt) from=35u to=40u
let ibt_share_start = ibt / iba_nominal
print ibt_share_start
.endc
.end
