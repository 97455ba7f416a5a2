piazza-sine model bank, c1 and c2 with their switches in both ranges against frequency
.include ../../cells/capbank.spice
.option num_threads=1

.param vdd=1.8 vmid=0.79

vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}

* range h, c1 and c2 driven in turn
vyhy yhy 0 dc {vmid} ac 1
vzhy zhy 0 dc {vmid}
xhy vdd vss yhy zhy high capbank
vyhz yhz 0 dc {vmid}
vzhz zhz 0 dc {vmid} ac 1
xhz vdd vss yhz zhz high capbank

* range l
vyly yly 0 dc {vmid} ac 1
vzly zly 0 dc {vmid}
xly vdd vss yly zly 0 capbank
vylz ylz 0 dc {vmid}
vzlz zlz 0 dc {vmid} ac 1
xlz vdd vss ylz zlz 0 capbank

.control
* range l at 0.5 ua to range h at 32 ua, with room for the corners
ac dec 8 10k 4meg

* admittance of each plate into the bank, as capacitance and conductance
let w = 2 * pi * frequency
let c1_h = imag(-i(vyhy)) / w
let g1_h = real(-i(vyhy))
let c2_h = imag(-i(vzhz)) / w
let g2_h = real(-i(vzhz))
let c1_l = imag(-i(vyly)) / w
let g1_l = real(-i(vyly))
let c2_l = imag(-i(vzlz)) / w
let g2_l = real(-i(vzlz))
let point = 0
while point < length(frequency)
  let f_now = real(frequency[point])
  let a1 = c1_h[point]
  let a2 = g1_h[point]
  let a3 = c2_h[point]
  let a4 = g2_h[point]
  let a5 = c1_l[point]
  let a6 = g1_l[point]
  let a7 = c2_l[point]
  let a8 = g2_l[point]
  echo "bank_row $&f_now $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8" >> bank.txt
  let point = point + 1
end
.endc
.end
