capacitor bank switches, capacitance and driver
.option num_threads=1

.param vdd=1.8 level=0.85 f=200e3 edge=10n
.csparam f={f}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* range l, rested, y and z probed at level
vrl range_l_source 0 0
rrl range_l_source range_l 1k
vyl y_l 0 dc {level} ac 1
vzl z_l 0 dc {level} ac 1
xbank_l vdd 0 y_l z_l range_l capbank

* range h, rested
vrh range_h_source 0 {vdd}
rrh range_h_source range_h 1k
vyh y_h 0 dc {level} ac 1
vzh z_h 0 dc {level} ac 1
xbank_h vdd 0 y_h z_h range_h capbank

* driver edges, own supply
* RANGE falls at 1 us (to range l) and rises at 3 us (back to h).
vddt vdd_t 0 {vdd}
vrt range_t_source 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0 3u 0 {3u + edge} {vdd})
rrt range_t_source range_t 1k
vyt y_t 0 {level}
vzt z_t 0 {level}
xbank_t vdd_t 0 y_t z_t range_t capbank

.control
save i(vyl) i(vzl) i(vyh) i(vzh) v(xbank_l.plate_y) v(range_t) v(xbank_t.switch_gate) i(vddt)

* admittances at f
ac lin 1 $&f $&f
let w = 2 * pi * f
let adm_yl = -i(vyl)
let adm_zl = -i(vzl)
let adm_yh = -i(vyh)
let adm_zh = -i(vzh)
let cy_l = imag(adm_yl) / w * 1e12
let cz_l = imag(adm_zl) / w * 1e12
let cy_h = imag(adm_yh) / w * 1e12
let cz_h = imag(adm_zh) / w * 1e12
let phase_l = atan(real(adm_yl) / imag(adm_yl)) * 180 / pi
let phase_h = atan(real(adm_yh) / imag(adm_yh)) * 180 / pi

* All the real power into Y is lost in the switch, so ron = |v(plate)|^2 / re(Y) with 1 V at Y.
let ron = mag(v(xbank_l.plate_y)) ^ 2 / real(adm_yl)
echo "ron_ohm = $&ron"
echo "cy_h_pf = $&cy_h"
echo "cy_l_pf = $&cy_l"
echo "cz_h_pf = $&cz_h"
echo "cz_l_pf = $&cz_l"
echo "phase_l_deg = $&phase_l"
echo "phase_h_deg = $&phase_h"

* edges and rest current
tran 1n 5u
let half = supply / 2
let in_fall = -1
let gate_rise = -1
let in_rise = -1
let gate_fall = -1
meas tran in_fall when v(range_t)=$&half fall=1
meas tran gate_rise when v(xbank_t.switch_gate)=$&half rise=1
meas tran in_rise when v(range_t)=$&half rise=1
meas tran gate_fall when v(xbank_t.switch_gate)=$&half fall=1
meas tran rest_l avg i(vddt) from=2.8u to=3u
meas tran rest_h avg i(vddt) from=4.8u to=5u
let t_on = (gate_rise - in_fall) * 1e9
let t_off = (gate_fall - in_rise) * 1e9
let t_switch = max(t_on, t_off)
let idd = max(-rest_l, -rest_h) * 1e9

if in_fall > 0 & gate_rise > 0 & in_rise > 0 & gate_fall > 0
  echo "t_switch_ns = $&t_switch"
else
  echo "error: a switching edge was not found"
end
echo "idd_na = $&idd"
.endc
.end
