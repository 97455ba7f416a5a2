piazza-sine model swing, describing functions of rx and gm at the oscillation amplitude
.include ../../cells/cccta.spice
.include ../../cells/vcm.spice
.include ../../cells/buffer.spice
.option num_threads=1

.param vdd=1.8 iref=10e-6

vdd vdd 0 {vdd}
vss vss 0 0

.subckt corecopy vdd vss y z ydc zdc xv x ia ibt ibl
+ iref=10e-6

* fixed references
iivcm ivcm 0 {iref}
rivcm ivcm 0 1g
civcm ivcm 0 1p
iibuf1 ibuf1 0 {iref / 2}
ribuf1 ibuf1 0 1g
cibuf1 ibuf1 0 1p
iibuf2 ibuf2 0 {iref / 2}
ribuf2 ibuf2 0 1g
cibuf2 ibuf2 0 1p

* x held by the reference block
xref vdd vss xv vref ivcm drive drive vcm
xcore vdd vss y x z vref ia ibt ibl vdd cccta

* buffer inputs as loads
xbuf1 vdd vss y v1 ibuf1 buffer
xbuf2 vdd vss z v2 ibuf2 buffer
cload1 v1 0 5p
cload2 v2 0 5p

* y and z follow x and vref at dc only
* The 1 gohm and 1 f filters pass the operating point and nothing at the signal frequency,
* so the drives see the block's own levels without closing a loop through x.
rxslow xv xslow 1g
cxslow xslow 0 1
eydc ydc 0 xslow 0 1
rrslow vref rslow 1g
crslow rslow 0 1
ezdc zdc 0 rslow 0 1
.ends corecopy

* bias currents as the bias mirror sets them at balance, altered for each point
iiaa iaa 0 2e-6
riaa iaa 0 1g
ciaa iaa 0 1p
iibta ibta 0 1e-6
ribta ibta 0 1g
cibta ibta 0 1p
iibla ibla 0 1e-6
ribla ibla 0 1g
cibla ibla 0 1p
iiab iab 0 2e-6
riab iab 0 1g
ciab iab 0 1p
iibtb ibtb 0 1e-6
ribtb ibtb 0 1g
cibtb ibtb 0 1p
iiblb iblb 0 1e-6
riblb iblb 0 1g
ciblb iblb 0 1p

* drive frequency and the cycle count that steps the amplitude
vfreq freq 0 dc 690e3
bcycles cycles 0 v = v(freq) * time
bamp amp 0 v = 0.01 + 0.06 * u(v(cycles) - 2) + 0.03 * u(v(cycles) - 4) + 0.04 * u(v(cycles) - 6) + 0.04 * u(v(cycles) - 8)

* copy a, sine at y
* The amplitude steps at zero crossings of the drive, 10, 70, 100, 140 and 180 mv for two cycles each.
* The last step covers a loop that settles well above its 100 mv, as after a bias slip.
* The block settles within the first cycle of each step, so the second is measured.
xa vdd vss ya za ydca zdca xva xa iaa ibta ibla corecopy iref={iref}
bya ya ydca v = v(amp) * sin(2 * pi * v(cycles))
vza za zdca dc 0
vxa xva xa dc 0

* copy b, sine at z
xb vdd vss yb zb ydcb zdcb xvb xb iab ibtb iblb corecopy iref={iref}
vyb yb ydcb dc 0
bzb zb zdcb v = v(amp) * sin(2 * pi * v(cycles))
vxb xvb xb dc 0

.control
save v(cycles) v(amp) i(vza) i(vxa) i(vyb)
set wr_singlescale
foreach itune_now 0.5e-6 0.70711e-6 1e-6 1.41421e-6 2e-6 2.82843e-6 4e-6 5.65685e-6 8e-6 11.3137e-6 16e-6 22.6274e-6 32e-6
  let ia_now = $itune_now / 4
  let ib_now = $itune_now / 8
  alter @iiaa[dc] = ia_now
  alter @iibta[dc] = ib_now
  alter @iibla[dc] = ib_now
  alter @iiab[dc] = ia_now
  alter @iibtb[dc] = ib_now
  alter @iiblb[dc] = ib_now

  * range h frequency of the typical tuning law, 48 points a cycle
  let f_high = 690e3 * ($itune_now / 8e-6) ^ 0.55
  alter @vfreq[dc] = f_high
  let tstep = 1 / (48 * f_high)
  let tstop = 10.05 / f_high
  tran $&tstep $&tstop 0 $&tstep

  * currents into the core, positive into the node
  let iz = -i(vza)
  let ix = i(vxa)
  let iy = -i(vyb)
  wrdata swing_$itune_now v(cycles) v(amp) iz ix iy
  echo "swing_file $itune_now swing_$itune_now" >> swing.txt
  destroy all
end
.endc
.end
