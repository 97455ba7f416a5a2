piazza-sine core transfer curves with both states held
.include ../../cells/piazza_sine.spice
.option num_threads=1

.param vdd=1.8 itune=8e-6 range_h=1 iref=10e-6
.param span=0.16 points=33 steer=0.5

* expected frequency from the typical tuning law, for the ac point only
.param fexp={690e3 * (itune / 8e-6) ** 0.55 * (range_h > 0.5 ? 1 : 0.25)}
.csparam fexp={fexp}
.csparam span={span}
.csparam sweep_step={2 * span / (points - 1)}

.csparam iba={itune / 4}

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

* the macro as in its top level without its amplitude loop, whose steering pair is replaced by
* two sinks that split IBA by the share steer
xbias vdd vss itune iref ia iba iagc ibuf1 ibuf2 ivcm idet bias
xref vdd vss x vref ivcm xdrive xdrive vcm
xcore vdd vss y x z vref ia ibt ibl vdd cccta
xbank vdd vss y z range capbank
xbuf1 vdd vss y v1 ibuf1 buffer
xbuf2 vdd vss z v2 ibuf2 buffer
cwv1 v1 vss 30f
cwv2 v2 vss 20f
cwvref vref vss 30f
cload1 v1 0 5p
cload2 v2 0 5p
iibt ibt 0 {steer * itune / 4}
iibl ibl 0 {(1 - steer) * itune / 4}
riba iba vdd 100k
ridet idet vdd 100k
riagc iagc vdd 100k

* y held at x plus its offset, z at vref plus its offset, each through a sense source
eyrest yrest 0 x 0 1
vyoff yoff yrest dc 0
vsensey yoff y dc 0
ezrest zrest 0 vref 0 1
vzoff zoff zrest dc 0
vsensez zoff z dc 0

.control
save v(x) v(vref) v(y) v(z) v(v1) i(vsensey) i(vsensez)

* Admittances at the expected frequency, y driven then z driven. Each is the current that
* the fixture drives into its node for 1 V on the driven node.
op
let x_v = v(x)
let vref_v = v(vref)
echo "x_v = $&x_v"
echo "vref_v = $&vref_v"
alter @vyoff[acmag] = 1
ac lin 1 $&fexp $&fexp
let yy_re = real(i(vsensey))
let yy_im = imag(i(vsensey))
let zy_re = real(i(vsensez))
let zy_im = imag(i(vsensez))
let buffer_gain = real(v(v1))
let f = real(frequency)
echo "ac_f = $&f"
echo "yy_re = $&yy_re"
echo "yy_im = $&yy_im"
echo "zy_re = $&zy_re"
echo "zy_im = $&zy_im"
echo "buffer_gain = $&buffer_gain"
alter @vyoff[acmag] = 0
alter @vzoff[acmag] = 1
ac lin 1 $&fexp $&fexp
let yz_re = real(i(vsensey))
let yz_im = imag(i(vsensey))
let zz_re = real(i(vsensez))
let zz_im = imag(i(vsensez))
echo "yz_re = $&yz_re"
echo "yz_im = $&yz_im"
echo "zz_re = $&zz_re"
echo "zz_im = $&zz_im"
alter @vzoff[acmag] = 0

* z swept, y at x, even split
dc vzoff -$&span $&span $&sweep_step
wrdata transfer_z.txt i(vsensey) i(vsensez)

* y swept at three splits of IBA, z at vref, appended in turn
set appendwrite
foreach part 0 0.5 1
  let ibt_a = $part * iba
  let ibl_a = (1 - $part) * iba
  alter iibt dc = $&ibt_a
  alter iibl dc = $&ibl_a
  dc vyoff -$&span $&span $&sweep_step
  wrdata transfer_y.txt i(vsensey) i(vsensez)
end
.endc
.end
