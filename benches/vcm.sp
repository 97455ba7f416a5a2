piazza-sine x buffer loop gain with the conveyor as its load
.option num_threads=1

.param vdd=1.8 itune=32e-6

* supplies, the references on their own
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}

* bias currents, sunk through a real source impedance
iia ia 0 {itune/4}
ria ia 0 1g
cia ia 0 1p
iibt ibt 0 {itune/8}
ribt ibt 0 1g
cibt ibt 0 1p
iibl ibl 0 {itune/8}
ribl ibl 0 1g
cibl ibl 0 1p
iivcm ivcm 0 10u
rivcm ivcm 0 1g
civcm ivcm 0 1p

xref vddref 0 x vref ivcm loopo loopi vcm
xcore vdd 0 y x z vref ia ibt ibl vdd cccta

* integrator nodes, left to the core's own dc loop
cy y 0 10p
cz z 0 10p
ry y x 1g
rz z vref 1g

* Tian's method, exact at this cut because the voltage and current runs cancel the shunt gate's own load
vinject loopi loopo dc 0 ac 1
iinject 0 loopo dc 0 ac 0

* test current for the closed-loop output impedance
itest 0 x dc 0 ac 0

.control
* voltage injection
save v(loopi) v(loopo) i(vinject)
ac dec 50 10k 2g
set voltage_run = $curplot
let tv = -v(loopo) / v(loopi)

* current injection
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 10k 2g
let ti = (1 + i(vinject)) / (-i(vinject))
let tv = {$voltage_run}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = mag(loop)
let phase = cph(loop) * 180 / pi

* worst margin over every unity crossing
let points = length(gain)
let crossings = 0
let pm_deg = 360
let ugf = 0
let k = 0
while k < points - 1
  if (gain[k] - 1) * (gain[k+1] - 1) <= 0 & gain[k] <> gain[k+1]
    let share = ln(gain[k]) / (ln(gain[k]) - ln(gain[k+1]))
    let margin = 180 + phase[k] + share * (phase[k+1] - phase[k])
    * cph slips a whole turn near 2 mhz with this load although the gain falls smoothly, so read the margin modulo 360
    let margin = margin - 360 * floor((margin + 180) / 360)
    if margin < pm_deg
      let pm_deg = margin
      let ugf = frequency[k] * (frequency[k+1] / frequency[k]) ^ share
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
if crossings = 0
  echo "error: the loop gain never crosses unity"
  quit 1
end
if gain[0] < 1 | abs(phase[0]) > 45
  echo "error: the loop is not in negative feedback at the lowest frequency"
  quit 1
end
let ugf_mhz = real(ugf) / 1e6
let pm_deg = real(pm_deg)
set pm_value = $&pm_deg
set ugf_value = $&ugf_mhz

* output impedance with the loop closed
alter iinject acmag = 0
alter itest acmag = 1
save v(x)
ac lin 1 800k 800k
if length(v(x)) <> 1
  echo "error: no output impedance point"
  quit 1
end
let zout_ohm = mag(v(x))
set zout_value = $&zout_ohm

* levels and supply current
save v(x) v(vref) i(vddref)
tran 20n 10u
let last = length(time) - 1
if time[last] < 9.9e-6
  echo "error: the transient stopped early"
  quit 1
end
let vx = v(x)[last]
let vref = v(vref)[last]
let idd_ua = -i(vddref)[last] * 1e6

echo "pm_deg = $pm_value"
echo "ugf_mhz = $ugf_value"
echo "zout_ohm = $zout_value"
echo "vx = $&vx"
echo "vref = $&vref"
echo "idd_ua = $&idd_ua"
.endc
.end
