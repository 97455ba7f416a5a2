* current-controlled conveyor transconductance amplifier

.subckt cccta VDD VSS Y X Z VREF IA IBT IBL OP

* Two conveyor slices share Y, X and the z copy. The low slice sits near moderate inversion for
* the thd point and hands its bias to the high slice above a knee, and the high slice is sized for
* the headroom at 32 ua. Each slice has its own ota pair with tails from the same bias, so gm
* follows 1/rx across the range. Ratios are counts of equal units because the kit's models are
* binned by width.

* pin diodes
xmia IA IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pin above 0.6 v

* ia into the nfet domain
xmic ia_sink IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmicd ia_sink ia_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=4 for matching

* knee
* The reference follows vdd - vref - vtp, which is least at ss, 1.71 v, 0 c, where the low slice has
* the least room. Below the knee it sits in triode and holds the knee node near vdd.
xmref knee VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ knee at ia 0.34 ua at ss, 0 c
xmks knee ia_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmov knee knee VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overflow, ia above the reference

* low slice current, ia less 4/3 of the overflow
* Above the knee xmjo outgrows the ia sink, pulls low_gate to vdd and sits in triode on purpose,
* which turns the low slice off at the top of the range.
xmjs low_gate ia_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmjo low_gate knee VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16/12 sets how fast the low slice fades
xmja low_gate low_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=4 keeps top and bottom within 3 %

* low slice bias, 4/3 of low_gate
xmat low_n low_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmac low_sink low_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmacd low_sink low_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmab low_p low_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, low vdsat under low_p

* high slice bias, half of the overflow
xmbt high_n knee VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc high_sink knee VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcd high_sink high_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbb high_p high_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low slice
* The nfet wells sit on their own sources (deep nwell), so the n half loses no headroom to body
* effect and sees the same y - x as the p half.
xm1a low_n low_n Y Y sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ moderate inversion at 0.3 ua, hd3 under 2.5 %
xm2a low_p low_p Y Y sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ n to p ratio for the least hd2 over corners
xm3a copy_n low_n X X sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a copy_p low_p X X sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* high slice
xm1b high_n high_n Y Y sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ moderate inversion, hd3 of the x current under 3 % at 800 khz
xm2b high_p high_p Y Y sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ w/l 8 times the n side, least hd2 at 800 khz
xm3b copy_n high_n X X sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4b copy_p high_p X X sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 ad=2.61 as=2.61 pd=18.58 ps=18.58

* z copy
xm5 copy_n copy_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ wide for the x current peaks at ss, 32 ua
xm6 Z copy_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
xm7 copy_p copy_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm8 Z copy_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ota for the low slice, 52/3 of low_gate in its tails
xmt1a low_tail1 low_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=26 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2a low_tail2 low_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=26 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1a p Z low_tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, gm follows the low slice
xmo2a n VREF low_tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmk1a low_tail1 Z low_tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, a quarter of the pair for hd3 under 0.2 %
xmk2a low_tail2 VREF low_tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota for the high slice, 7/4 of the overflow in each tail
xmt1b high_tail1 knee VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=21 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2b high_tail2 knee VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=21 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1b p Z high_tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ weak inversion, gm follows the high slice
xmo2b n VREF high_tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmk1b high_tail1 Z high_tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ triode, half the pair
xmk2b high_tail2 VREF high_tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* amplitude pair, negative conductance on y
xmta sa IBT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16/2 keeps 50 mv over vdsat at 4 ua
xmtd IBT IBT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1 n Y sa VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak inversion so sa stays below vdd at 32 ua
xma2 p VREF sa VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* loss pair, the same with its outputs crossed
xmtl sl IBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld IBL IBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1 p Y sl VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xml2 n VREF sl VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* shared output mirrors, o- into y
xmpd p p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd n n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc q p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqd q q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqy Y q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmny Y n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* op output
xmop OP p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc r n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrd r r VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro OP r VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cccta
