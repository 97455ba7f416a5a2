piazza-sine capacitor bank, c1 at 800 khz in both ranges
.include ../cells/capbank.spice
.option num_threads=1

.param vdd=1.8 vmid=0.79
.csparam freq=800e3

vdd vdd 0 {vdd}
vss vss 0 0

* range h, pin high
vyh yh 0 dc {vmid} ac 1
vzh zh 0 dc {vmid}
xh vdd vss yh zh vdd capbank

* range l, pin low
vyl yl 0 dc {vmid} ac 1
vzl zl 0 dc {vmid}
xl vdd vss yl zl 0 capbank

.control
ac lin 1 $&freq $&freq
let c_h_pf = 1e12 * mag(vyh#branch) / (2 * pi * freq)
let c_l_pf = 1e12 * mag(vyl#branch) / (2 * pi * freq)
echo "c_h_pf = $&c_h_pf"
echo "c_l_pf = $&c_l_pf"
.endc
.end
