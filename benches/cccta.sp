piazza-sine cccta small-signal rx and gm at one bias
.include ../cells/cccta.spice
.option num_threads=1

.param vdd=1.8 itune=8e-6 vmid=0.79

* supply and bias currents as the bias mirror sets them at balance
vdd vdd 0 {vdd}
vss vss 0 0
iia ia 0 {itune / 4}
ria ia 0 1g
cia ia 0 1p
iibt ibt 0 {itune / 8}
ribt ibt 0 1g
cibt ibt 0 1p
iibl ibl 0 {itune / 8}
ribl ibl 0 1g
cibl ibl 0 1p

* terminals held at the reference level
vy y 0 dc {vmid} ac 0
vx x 0 dc {vmid}
vz z 0 dc {vmid} ac 0
vref vref 0 dc {vmid}

xdut vdd vss y x z vref ia ibt ibl vdd cccta

.control
* rx from y to x
alter vy acmag = 1
ac lin 1 10k 10k
let rx_kohm = 1e-3 / mag(vx#branch)
echo "rx_kohm = $&rx_kohm"
set rx_value = $&rx_kohm

* gm from z to the o- output on y
alter vy acmag = 0
alter vz acmag = 1
ac lin 1 10k 10k
let gm_us = 1e6 * mag(vy#branch)
echo "gm_us = $&gm_us"
let gm_rx = gm_us * $rx_value * 1e-3
echo "gm_rx = $&gm_rx"
.endc
.end
