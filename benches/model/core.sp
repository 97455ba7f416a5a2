piazza-sine model core, small-signal two-port between y and z against itune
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

* copy a driven at y, its x current read by vxa
xa vdd vss ya za ydca zdca xva xa iaa ibta ibla corecopy iref={iref}
vya ya ydca dc 0 ac 1
vza za zdca dc 0 ac 0
vxa xva xa dc 0

* copy b driven at z
* Two copies share one operating point, so each point needs a single ac run.
xb vdd vss yb zb ydcb zdcb xvb xb iab ibtb iblb corecopy iref={iref}
vyb yb ydcb dc 0 ac 0
vzb zb zdcb dc 0 ac 1
vxb xvb xb dc 0

.control
* itune grid, 0.5 to 32 ua in half octaves
foreach itune_now 0.5e-6 0.70711e-6 1e-6 1.41421e-6 2e-6 2.82843e-6 4e-6 5.65685e-6 8e-6 11.3137e-6 16e-6 22.6274e-6 32e-6
  let ia_now = $itune_now / 4
  let ib_now = $itune_now / 8
  alter @iiaa[dc] = ia_now
  alter @iibta[dc] = ib_now
  alter @iibla[dc] = ib_now
  alter @iiab[dc] = ia_now
  alter @iibtb[dc] = ib_now
  alter @iiblb[dc] = ib_now

  * range l and range h frequencies of the typical tuning law, an octave apart twice
  let f_high = 690e3 * ($itune_now / 8e-6) ^ 0.55
  let f_low = f_high / 4
  ac oct 1 $&f_low $&f_high

  * admittances into the core and its loads, positive into the node
  let y11 = -i(vya)
  let y21 = -i(vza)
  let yx = i(vxa)
  let y12 = -i(vyb)
  let y22 = -i(vzb)
  let point = 0
  while point < length(frequency)
    let f_now = real(frequency[point])
    let y11_re = real(y11[point])
    let y11_im = imag(y11[point])
    let y21_re = real(y21[point])
    let y21_im = imag(y21[point])
    let yx_re = real(yx[point])
    let yx_im = imag(yx[point])
    let y12_re = real(y12[point])
    let y12_im = imag(y12[point])
    let y22_re = real(y22[point])
    let y22_im = imag(y22[point])
    echo "core_row $itune_now $&f_now $&y11_re $&y11_im $&y21_re $&y21_im $&yx_re $&yx_im $&y12_re $&y12_im $&y22_re $&y22_im" >> core.txt
    let point = point + 1
  end
  destroy all
end
.endc
.end
