.subckt buffer VDD VSS IN OUT IBIAS

* bias turnaround
xdiode IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps IBIAS above 0.6 V at ss, 1.71 V
xcopy sink_gate IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of IBIAS to save current
xsinkd sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two sink units
xsink OUT sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=20 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 units, 25 ua, weak inversion for room under v1

* follower
* The body sits on OUT, so the device needs its own p-well inside a deep n-well.
xfollow VDD IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near weak inversion, so out sits 0.5 v below in

.ends buffer
