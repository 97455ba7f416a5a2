* current-controlled conveyor transconductance amplifier

.subckt cccta VDD VSS Y X Z VREF IA IB IBT IBL OP

* conveyor bias from ia
xmia IA IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the ia pin above 0.6 v at 8 ua
xmat a IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top source, l=2 for output resistance on y
xmac c IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd c c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmab b c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom sink, matched to top within the y offset budget

* translinear loop
xm1 a a Y VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift up, same size as xm3
xm2 b b Y Y sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ level shift down, well on its source to save 0.2 v of body effect
xm3 d3 a X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ push half of 1/rx
xm4 d4 b X X sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ w=10 balances the n and p halves to 8 % hd2 at 8 ua

* z copy of the x current
xm5 d3 d3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt so d3 leaves xm3 0.3 v
xm6 Z d3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 d4 d4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 Z d4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota tails, four times ib
xmib IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 s1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 ib into each source
xmt2 s2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ota pair, krummenacher-joehl degeneration
xmo1 p Z s1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm about 0.8/rx over the itune range
xmo2 n VREF s2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk1 s1 Z s2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ triode, half the pair width gave the lowest hd3 at 8 ua
xmk2 s2 VREF s1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* amplitude pair, negative conductance on y
xmta sa IBT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtd IBT IBT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1 n Y sa VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 p VREF sa VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loss pair, the same with its outputs crossed
xmtl sl IBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld IBL IBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1 p Y sl VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 n VREF sl VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shared output mirrors, o- into y
xmpd p p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd n n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc q p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqd q q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmqy Y q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmny Y n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* op output
xmop OP p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc r n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrd r r VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmro OP r VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cwy Y VSS 20f $ wire load
cwx X VSS 15f $ wire load
cwz Z VSS 20f $ wire load
.ends cccta
