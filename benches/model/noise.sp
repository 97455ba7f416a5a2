piazza-sine noise currents into both states, held at their rest levels
.include ../../cells/piazza_sine.spice
.option num_threads=1
* klu breaks .noise
.options sparse

.param vdd=1.8 itune=8e-6 range_h=1 iref=10e-6
.param steer=0.5

* expected frequency from the typical tuning law, where the noise is read
.param fexp={690e3 * (itune / 8e-6) ** 0.55 * (range_h > 0.5 ? 1 : 0.25)}
.csparam fexp={fexp}
.csparam fhigh={1.001 * fexp}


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

* y and z held at fixed levels, so that noise at x and vref reaches them as in the running core
vyhold y 0 dc 0.79 ac 1
vzhold z 0 dc 0.79
hsensey noisey 0 vyhold 1
hsensez noisez 0 vzhold 1

.control
* rest levels found in two passes
op
let y_level = v(x)
let z_level = v(vref)
alter vyhold dc = y_level
alter vzhold dc = z_level
op
let y_level = v(x)
let z_level = v(vref)
alter vyhold dc = y_level
alter vzhold dc = z_level

* noise current densities in A/sqrt(Hz) at the expected frequency
* Each noise run adds a spectrum plot and an integrated one after the two operating points.
let f = fexp
echo "noise_f = $&f"
noise v(noisey) vyhold lin 2 $&fexp $&fhigh
let density_y = noise2.onoise_spectrum[0]
echo "noise_y = $&density_y"
noise v(noisez) vyhold lin 2 $&fexp $&fhigh
let density_z = noise4.onoise_spectrum[0]
echo "noise_z = $&density_z"
.endc
.end
