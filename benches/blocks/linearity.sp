cccta linearity at full swing at the thd point
.option num_threads=1

* itune near 200 khz in range h at the typical corner
.param itune=0.9e-6 level=0.79 swing=0.1 f=200e3
.csparam f={f}
.csparam swing={swing}

vdd vdd 0 1.8
* bias sinks as the bias block gives them, through the 1 g and 1 pf of a cascoded mirror
.subckt sinks ia ibt ibl
iia ia 0 {itune / 4}
ria ia 0 1g
cia ia 0 1p
iibt ibt 0 {itune / 8}
ribt ibt 0 1g
cibt ibt 0 1p
iibl ibl 0 {itune / 8}
ribl ibl 0 1g
cibl ibl 0 1p
.ends sinks

* conveyor: y swings, x and z held
vyc yc 0 dc {level} sin({level} {swing} {f})
vxc xc 0 {level}
vzc zc 0 {level}
vrc vrefc 0 {level}
xbiasc iac ibtc iblc sinks
xconv vdd 0 yc xc zc vrefc iac ibtc iblc vdd cccta

* ota: z swings, x and y held
vyo yo 0 {level}
vxo xo 0 {level}
vzo zo 0 dc {level} sin({level} {swing} {f})
vro vrefo 0 {level}
xbiaso iao ibto iblo sinks
xota vdd 0 yo xo zo vrefo iao ibto iblo vdd cccta

.control
save i(vxc) i(vzc) i(vyo) v(yc)
tran 12.5n 30u
linearize i(vxc) i(vzc) i(vyo)

* fourier sums over the last four cycles
let w = 2 * pi * f
let keep = time ge 10u
let n = mean(keep)
let base = 0
foreach wave i(vxc) i(vzc) i(vyo)
  let sig = $wave
  let dc = mean(sig * keep) / n
  let a1 = mean((sig - dc) * sin(w * time) * keep) * 2 / n
  let b1 = mean((sig - dc) * cos(w * time) * keep) * 2 / n
  let a2 = mean((sig - dc) * sin(2 * w * time) * keep) * 2 / n
  let b2 = mean((sig - dc) * cos(2 * w * time) * keep) * 2 / n
  let a3 = mean((sig - dc) * sin(3 * w * time) * keep) * 2 / n
  let b3 = mean((sig - dc) * cos(3 * w * time) * keep) * 2 / n
  let h1 = sqrt(a1 * a1 + b1 * b1)
  let hd2 = 100 * sqrt(a2 * a2 + b2 * b2) / h1
  let hd3 = 100 * sqrt(a3 * a3 + b3 * b3) / h1
  let g1 = h1 / swing * 1e6
  if base = 0
    echo "hd2_x_pct = $&hd2"
    echo "hd3_x_pct = $&hd3"
    echo "gx_us = $&g1"
  end
  if base = 1
    echo "hd2_z_pct = $&hd2"
    echo "hd3_z_pct = $&hd3"
    echo "gz_us = $&g1"
  end
  if base = 2
    echo "hd2_ota_pct = $&hd2"
    echo "hd3_ota_pct = $&hd3"
    echo "gm_us = $&g1"
  end
  let base = base + 1
end
.endc
.end
