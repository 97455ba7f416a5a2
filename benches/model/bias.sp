piazza-sine model bias, mirror ratios against itune with each output on its load
.include ../../cells/bias.spice
.option num_threads=1

.param vdd=1.8 iref=10e-6

vdd vdd 0 {vdd}
vss vss 0 0

* inputs through 1 gohm and 1 pf
iitune 0 itune_source 8e-6
vitune itune_source itune dc 0
ritune itune 0 1g
citune itune 0 1p
iiref 0 iref {iref}
riref iref 0 1g
ciref iref 0 1p

xbias vdd vss itune iref ia iba iagc ibuf1 ibuf2 ivcm idet bias

* each output into a copy of the diode that takes it in the macro, through an ammeter
via ia ia_load dc 0
xloadia ia_load ia_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conveyor pin diode
viba iba iba_load dc 0
xloadiba iba_load iba_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steering pair diode
viagc iagc iagc_load dc 0
xloadiagc iagc_load iagc_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop bias diode

* reference outputs, which do not depend on itune
vrest rest 0 {vdd - 0.7}
vbuf1 ibuf1 rest dc 0
vbuf2 ibuf2 rest dc 0
vvcm ivcm rest dc 0
vdet idet rest dc 0

.control
foreach itune_now 0.5e-6 0.70711e-6 1e-6 1.41421e-6 2e-6 2.82843e-6 4e-6 5.65685e-6 8e-6 11.3137e-6 16e-6 22.6274e-6 32e-6
  alter @iitune[dc] = $itune_now
  op
  let pin = i(vitune)
  let ia_ratio = -i(via) / pin
  let iba_ratio = -i(viba) / pin
  let iagc_ratio = -i(viagc) / pin
  echo "bias_row $itune_now $&ia_ratio $&iba_ratio $&iagc_ratio" >> bias.txt
  destroy all
end
.endc
.end
