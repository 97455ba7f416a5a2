.subckt piazza_sine VDD VSS ITUNE IREF RANGE V1 V2

* bias and references
xbias VDD VSS ITUNE IREF ia iba iagc ibuf1 ibuf2 ivcm idet bias
xref VDD VSS x vref ivcm xdrive xdrive vcm

* oscillator core
* op carries +gm v2 for a later current output and is parked on VDD.
xcore VDD VSS y x z vref ia ibt ibl VDD cccta
xbank VDD VSS y z RANGE capbank

* amplitude loop
xloop VDD VSS V1 iba iagc idet RANGE ibt ibl actrl actrl y z x vref agc

* outputs
xbuf1 VDD VSS y V1 ibuf1 buffer
xbuf2 VDD VSS z V2 ibuf2 buffer

* wire loads
cwv1 V1 VSS 30f $ wire load, buffer to pin and detector
cwv2 V2 VSS 20f $ wire load
cwvref vref VSS 30f $ wire load, reference to four gates
.ends piazza_sine
