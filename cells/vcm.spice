.subckt vcm VDD VSS X VREF IVCM LOOPO LOOPI

* bias turnaround, 2.5 ua a unit
xdiode IVCM IVCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=3 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, low density keeps the feed out of triode
xcopyrep upper IVCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopysink sink_gate IVCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkd sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit

* conveyor stack replica
xreplican upper upper lower VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=1.5 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ follower density at 3.2 ua
xreplicap lower VSS VSS lower sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of the conveyor's xm2 at 32 ua

* the tap sits 0.41 of the way from the replica to vdd, not halfway, because the
* conveyor has the most room with x near 0.79 v at every corner at 32 ua
xtop VDD gate VSS sky130_fd_pr__res_high_po_0p35 l=450
xbottom gate upper VSS sky130_fd_pr__res_high_po_0p35 l=310
xgatecap gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds the gate against the x swing

* x buffer, flipped follower
xfeed LOOPO IVCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=3 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, 20 ua
xfollow LOOPO gate X VSS sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.5 mult=8 m=8 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ eight units, l=1.5 trades ro against gate load on x
xcomp LOOPO VDD sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ dominant pole, to VDD like the shunt source
* LOOPO and LOOPI are cut at the shunt gate, which draws no current
xshunt X LOOPI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 42 ua plus the x signal
xsink X sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=24 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 24 units, 60 ua

* vref, a copy of the follower
xdrainv drainv drainv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shunt density, so the copy sees the follower drain voltage
xcopyv drainv gate vref_raw VSS sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.5 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ one follower unit
xsinkv vref_raw sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfilter vref_raw VREF VSS sky130_fd_pr__res_high_po_0p35 l=400
xfiltercap VREF VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends vcm
