.subckt vcm VDD VSS X VREF IVCM LOOPO LOOPI

* bias turnaround
xdiode IVCM IVCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, lvt keeps IVCM above 0.6 v
xcopyrep upper IVCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 2.5 ua
xcopyn sink_gate IVCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xsinkd sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit

* conveyor replica
xreplican upper upper lower VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ follower density
xreplicap lower VSS VSS lower sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift density

* follower gate, halfway from the replica to VDD
xtop VDD gate VSS sky130_fd_pr__res_high_po_0p35 l=380 $ about 350 kohm
xbottom gate upper VSS sky130_fd_pr__res_high_po_0p35 l=380
xgatecap gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds the gate against the x swing

* x buffer, flipped follower
xfeed LOOPO IVCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units, 20 ua
xfollow LOOPO gate X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for gm at x
xshunt X LOOPI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries 30 ua plus the x signal
xsink X sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twenty units, 50 ua
xcomp LOOPO VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole

* reference
xcopyv VDD gate vref_raw VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ follower density
xsinkv vref_raw sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xfilter vref_raw VREF VSS sky130_fd_pr__res_high_po_0p35 l=200
xfiltercap VREF VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends vcm
