* amplitude loop: two-peak detector, integrator and steering pair

.subckt agc VDD VSS V1 IBA IAGC IDET RANGE IBT IBL CTRLO CTRLI

* range select, RANGE high is range H
xrangep range_n RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrangen range_n RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider, 18 equal units
xdiv1 VDD tap17 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 94 kohm a unit, 1 ua at 1.8 v
xdiv2 tap17 tap16 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv3 tap16 tap15 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv4 tap15 tap14 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv5 tap14 tap13 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv6 tap13 tap12 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv7 tap12 tap11 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv8 tap11 tap10 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv9 tap10 tap9 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv10 tap9 tap8 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv11 tap8 tap7 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv12 tap7 tap6 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv13 tap6 tap5 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv14 tap5 tap4 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv15 tap4 tap3 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv16 tap3 tap2 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv17 tap2 tap1 VSS sky130_fd_pr__res_high_po_0p35 l=100
xdiv18 tap1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100

* detector bias from IDET
xdet IDET IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, lvt keeps IDET above 0.6 v

* top peak
* The pair compares V1 with the held top. Its output drives a small sink whose
* current is mirrored into the hold, so the charger is off while V1 is below the hold.
xtoptail top_tail IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua, half of IDET
xtopin top_mirror V1 top_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate charge against a 1 pf hold
xtopfb top_out top_hold top_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopmd top_mirror top_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the sink below is a small fraction
xtopmo top_out top_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsink top_drive top_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=1.3 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 50 na at balance, light load on top_out
xtopdd top_drive top_drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopchg top_hold top_drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 20 na at balance, so the hold does not overshoot
xtopcap top_hold VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf
xtopcapl top_hold top_switch sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pf more in range L
xtopsw top_switch range_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom peak
* The hold capacitor returns to VDD, so at power-up the hold starts high and the
* detector pulls it down to the bottom of V1 within a few cycles.
xbottail bottom_tail IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua, half of IDET
xbotfb bottom_mirror bottom_hold bottom_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotin bottom_out V1 bottom_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotmd bottom_mirror bottom_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotmo bottom_out bottom_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotchg bottom_hold bottom_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=1.3 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 50 na at balance
xbotcap bottom_hold VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf
xbotcapl bottom_hold bottom_switch sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pf more in range L
xbotsw bottom_switch RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* agc bias
xagc IAGC IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units of IAGC/8
xagcn agc_sink IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xagcnd agc_sink agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/4

* droop, about IAGC/1000 on each hold
xdroopn droop_p agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ IAGC/58
xdroopp droop_p droop_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdroopb bottom_hold droop_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ IAGC/1100
xdroopc droop_n droop_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdroopnd droop_n droop_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdroopt top_hold droop_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ IAGC/840

* amplitude error, half the held difference against tap5 and tap3
xsensetail sense_top IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/2
xsensea side1 top_hold sense_top VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for offset
xsenseb side2 tap5 sense_top VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsensetailb sense_bottom IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/2
xsensec side1 tap3 sense_bottom VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsensed side2 bottom_hold sense_bottom VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side loads, the diode on side2 carries the proportional path
xside1e side1 IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/4 extra sets the proportional gain near 1/3
xside2e side2 IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xside1 side1 side1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ density close to the conveyor, so the zero tracks w0
xside2 side2 side2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator, side currents divided by 44 into CTRLO
xint1 CTRLO side1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/44 of side1
xint2 pump side2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpumpd pump pump VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpo CTRLO pump VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintcap CTRLO side2 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pf, bottom plate on the zero diode
xintcapl CTRLO integ_switch sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pf more in range L
xintsw integ_switch range_n side2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low clamp at tap7
* Only the part of the clamp pair current above low_excess's sink reaches CTRLO,
* so the clamp leaks nothing inside the window.
xlowtail low_tail IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/4, well above the integrator current
xlowa low_excess CTRLO low_tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowb VSS tap7 low_tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowth low_excess agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=2 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ IAGC/16 threshold
xlowd low_excess low_excess CTRLO VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high clamp at tap11
xhightail high_tail agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/4
xhigha high_excess CTRLO high_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighb VDD tap11 high_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighth high_excess IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IAGC/16 threshold
xhighd high_excess high_excess CTRLO VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair, tail IBA
xiba IBA IBA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps IBA near VDD-0.6 v at 8 ua
xibac steer_diode IBA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteerd steer_diode steer_diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsteert steer_tail steer_diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for 0.15 v of headroom at 8 ua
xsteerb IBT tap9 steer_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion up to 4 ua a side
xsteerl IBL CTRLI steer_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
cwctrl CTRLO VSS 10f $ wire load
cwibt IBT VSS 10f $ wire load
cwibl IBL VSS 10f $ wire load

.ends agc
