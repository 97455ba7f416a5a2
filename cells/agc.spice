.subckt agc VDD VSS V1 IBA IAGC IDET RANGE IBT IBL CTRLO CTRLI Y Z X VREF

* range select, RANGE high is range H
xrangep range_n RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrangen range_n RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider, 36 equal units
xdiv1 VDD tap35 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 47 kohm a unit, 1 ua at 1.8 v
xdiv2 tap35 tap34 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv3 tap34 tap33 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv4 tap33 tap32 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv5 tap32 tap31 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv6 tap31 tap30 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv7 tap30 tap29 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv8 tap29 tap28 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv9 tap28 tap27 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv10 tap27 tap26 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv11 tap26 tap25 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv12 tap25 tap24 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv13 tap24 tap23 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv14 tap23 tap22 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv15 tap22 tap21 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv16 tap21 tap20 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv17 tap20 tap19 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv18 tap19 tap18 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv19 tap18 tap17 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv20 tap17 tap16 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv21 tap16 tap15 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv22 tap15 tap14 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv23 tap14 tap13 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv24 tap13 tap12 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv25 tap12 tap11 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv26 tap11 tap10 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv27 tap10 tap9 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv28 tap9 tap8 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv29 tap8 tap7 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv30 tap7 tap6 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv31 tap6 tap5 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv32 tap5 tap4 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv33 tap4 tap3 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv34 tap3 tap2 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv35 tap2 tap1 VSS sky130_fd_pr__res_high_po_0p35 l=50
xdiv36 tap1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50

* detector bias from IDET
xdet IDET IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, lvt keeps IDET above 0.6 v
* The chargers' sinks are limited to IDET/16. Unlimited, the top charger drove its hold
* 0.2 v past V1 during the supply ramp, which the droop takes thousands of cycles to undo.
xlimp limit_gate IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ IDET/16
xlimd limit_gate limit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top peak
* The sink under top_out is mirrored into the hold. At balance the charger carries about
* 20 na, so it turns on within millivolts of the peak and stays off below it.
xtoptail top_tail IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua, half of IDET
xtopin top_mirror V1 top_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate charge against a 1 pf hold
xtopfb top_out top_hold top_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The mirrors set most of each detector's offset. At 4/1 they spread the held peak-to-peak
* by about 14 mv (one sigma); 8/2 halves that and keeps their pole well above 1.6 mhz.
xtopmd top_mirror top_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the sink below is a small fraction
xtopmo top_out top_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopsink top_drive top_out top_limit VSS sky130_fd_pr__nfet_01v8 w=0.55 l=1.3 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 50 na at balance, light load on top_out
xtoplim top_limit limit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 125 na at most
xtopdd top_drive top_drive VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopchg top_hold top_drive VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 20 na at balance, so the hold does not overshoot
xtopcap top_hold VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf
xtopcapl top_hold top_switch sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pf more in range L
xtopsw top_switch range_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom peak
* The hold capacitor returns to VDD, so at power-up the hold starts high and the
* detector pulls it down to the bottom of V1 within about 10 us.
xbottail bottom_tail IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua, half of IDET
xbotfb bottom_mirror bottom_hold bottom_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotin bottom_out V1 bottom_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotmd bottom_mirror bottom_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbotmo bottom_out bottom_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbotchg bottom_hold bottom_out bottom_limit VSS sky130_fd_pr__nfet_01v8 w=0.55 l=1.3 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 50 na at balance
xbotlim bottom_limit limit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 125 na at most
* The bottom hold returns to VDD and starts near it after the supply ramp. On its 4 pf in
* range L it took about 20 us more than the power-up holds to reach the trough, and the loop
* read a tiny amplitude meanwhile. Three more limit units join in range L, so the hold slews
* as fast as on its 1 pf in range H.
xbotlimsw bottom_limit range_n bottom_limit_l VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotliml bottom_limit_l limit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three units more in range L
xbotcap bottom_hold VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf
xbotcapl bottom_hold bottom_switch sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pf more in range L
xbotsw bottom_switch RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* agc bias
xagc IAGC IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units of IAGC/8
xagcn agc_sink IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xagcnd agc_sink agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/4
* The scale_p diode runs at IAGC/8 in eight units. At one unit it took about 25 us to pull
* its l=8 gates down after the supply ramp, and the error amplifier was still starved when the
* states were released. Now it settles within about 5 us of the ramp.
xscalep scale_n IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscalend scale_n scale_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ IAGC/8
xscalen scale_p scale_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IAGC/8
xscalepd scale_p scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/64 a unit

* droop, about IAGC/300 on each hold
* A droop of 3 to 4 mv a cycle lets the holds follow the loop's own amplitude swings. At
* a third of that the holds lagged and cost 20 degrees of phase margin.
xdroopb bottom_hold scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ IAGC/270
xdroopc droop_n scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdroopnd droop_n droop_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdroopt top_hold droop_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=4.6 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ IAGC/300

* top idle monitor
* Each charge pulse lifts top_idle. If V1 stops reaching the hold for 20 to 50 cycles,
* as after power-up or a fall in amplitude, top_idle sinks and turns on a droop about 6 times larger.
xtopmon top_idle top_drive VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the charger
xtopdn top_idle droop_n top_idle_mid VSS sky130_fd_pr__nfet_01v8 w=0.55 l=4.6 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ half the droop, two in series
xtopdns top_idle_mid droop_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=4.6 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtopidc top_idle VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 ff
* The monitor capacitor grows four times in range L with the period. At 15 ff, ITUNE 32 ua and
* range L, top_idle and bottom_idle timed out between two peaks, the boosts ran every cycle and
* the bottom hold sat 50 mv above the trough, so V1 settled at 124 to 131 mv at ff.
xtopidcl top_idle top_idle_switch sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 ff more in range L
xtopidsw top_idle_switch range_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtopbs top_boost_src scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.66 l=8 ad=0.77 as=0.77 pd=5.9 ps=5.9 $ IAGC/48
xtopbe top_boost top_idle top_boost_src VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopbd top_boost top_boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopbo top_hold top_boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom idle monitor
xbotmon bottom_idle bottom_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=1.3 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ copy of the charger
xbotup bottom_idle scale_p bottom_idle_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the droop, two in series
xbotups bottom_idle_mid scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbotidc bottom_idle VDD sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 ff, to VDD so the monitor starts idle at power-up
xbotidcl bottom_idle bottom_idle_switch sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 ff more in range L
xbotidsw bottom_idle_switch RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbotbs bottom_boost_src agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=6.6 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ IAGC/48
xbotbe bottom_boost bottom_idle bottom_boost_src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotbd bottom_boost bottom_boost VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotbo bottom_hold bottom_boost VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplitude error, half the held difference against tap8 and tap4
* The taps sit 0.1 v either side of 0.3 v, near the middle of V1 at every corner. Against
* tap9 and tap5 both pairs were steered 80 mv off balance at ss_cold and lost two thirds of their gain.
* The error amplifier runs at IAGC/32 a pair. Its side loads carry sixteen times the current
* of the copies into CTRLO, which sets the integrator gain while every mirror stays large.
xsensetail sense_top scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IAGC/32
xsensea side1 top_hold sense_top VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 for offset
xsenseb side2 tap8 sense_top VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensetailb sense_bottom scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IAGC/32
xsensec side1 tap4 sense_bottom VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensed side2 bottom_hold sense_bottom VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side loads, the diode on side2 carries the proportional path
* Both sides carry 3 IAGC/64 more than the pairs give them, which lowers the proportional
* gain 2.5 times. Without it the loop crossed over near f0/10 at ITUNE 32 uA with 30 degrees of margin.
xside1 side1 side1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=12 m=12 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ twelve copies wide
xside2 side2 side2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=12 m=12 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsidebias1 side1 scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 IAGC/64
xsidebias2 side2 scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integrator into CTRLO
* Each copy is four side-load units in series, three wide, so it carries a sixteenth of the
* side current with twelve units of area. A single unit at a twelfth spread the settled V1 by
* about 15 mv (one sigma). Four wide at a twelfth, the slow channel of the stack cost 3 degrees
* at ITUNE 32 ua, and the lower integral gain of the sixteenth wins them back.
xint1s1 int1_drain side1 int1_stack1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=3 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ a sixteenth of the side load
xint1s2 int1_stack1 side1 int1_stack2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=3 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08
xint1s3 int1_stack2 side1 int1_stack3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=3 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08
xint1s4 int1_stack3 side1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=3 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08
xint2s1 int2_drain side2 int2_stack1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=3 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08
xint2s2 int2_stack1 side2 int2_stack2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=3 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08
xint2s3 int2_stack2 side2 int2_stack3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=3 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08
xint2s4 int2_stack3 side2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 mult=3 m=3 ad=0.22 as=0.22 pd=2.08 ps=2.08
xint1c CTRLO tap12 int1_drain VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, both copies see the same drain voltage
xint2c pump tap12 int2_drain VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The pump is a plain mirror of regular pfets. An lvt diode at ITUNE 0.5 ua, ff, 85 c carried its
* 0.4 na at a Vsg near zero and the pump gave 1.7 times its input, and a regular stacked
* cascode left the integrator copies no headroom at ss, 0 c.
xpumpa pump pump VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, so the mirror settles within the holds at nanoamps
xpumpc CTRLO pump VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=4 keeps the Vds error small
* The range H capacitor is 9 pf, which lowers the integral zero. At 6 pf the loop kept 41.9 degrees
* at ITUNE 32 ua at ff_cold on the extracted core and 47.0 at 9 pf. Range L keeps 12 pf in all.
xintcap CTRLO side2 sky130_fd_pr__cap_mim_m3_1 w=66.9 l=66.9 $ 9 pf, bottom plate on the zero diode
xintcapl CTRLO integ_switch sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pf more in range L
xintsw integ_switch integ_gate side2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little charge into side2 when it opens
* The range L capacitor also joins side2 during the power-up hold, so in range H its floating
* plate keeps nearly the charge of the working capacitor. Left at its power-up level, the plate
* sat 0.5 v above side2, and a change to range L stepped CTRLO down by 0.23 v onto the low clamp.
* It is left out of the integrator hold, where its load on side2 raised the overshoot at
* ITUNE 32 ua at ff from 1.25 to 1.54.
xintnorp1 integ_nor_mid range_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintnorp2 integ_gate_n hold integ_nor_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintnorn1 integ_gate_n range_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintnorn2 integ_gate_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintgp integ_gate integ_gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintgn integ_gate integ_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58


* low clamp at tap14
* Only the part of the clamp pair current above the threshold sink reaches the
* diode and its mirror into CTRLO, so the clamp leaks nothing inside the window.
xlowtail low_tail IAGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IAGC/4, well above the integrator current
xlowa low_excess CTRLO low_tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowb VSS tap14 low_tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowth low_excess agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=2 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ IAGC/16 threshold
xlowd low_excess low_excess VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowc low_mirror low_excess VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=2 for a pA leak at 85 c
* Off-state devices that face CTRLO or a hold are regular pfet, because an lvt one
* leaks about 2 na at 85 c in ff, more than the integrator or the droop current.
xlowp low_mirror low_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowo CTRLO low_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high clamp at tap23
* The pair sinks straight from CTRLO. Its small tail keeps the leak at the
* operating point, 0.25 v below tap23, near 10 pa, a 0.2 mv amplitude error.
xhightail high_tail agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=8.8 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ IAGC/64, three times the integrator current
xhigha CTRLO CTRLO high_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhighb VDD tap23 high_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slew boost
* The integrator alone takes about 100 cycles to cross from the low clamp to the balance
* point. While side1 carries less than a quarter of its share, a current six times the integrator's
* lifts CTRLO, fading out at tap16 so that it never pushes past the balance point.
xsatup sat_up side1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=4.5 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ 1/12 of side1
xsatupt sat_up scale_p sat_up_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of that, two in series
xsatupts sat_up_mid scale_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbstups boost_up_src agc_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=4.4 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ IAGC/32
xbstupe boost_up_en sat_up boost_up_src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbstupt boost_up_bot top_idle boost_up_en VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while the top hold is idle
xbstupb boost_up_bot bottom_idle boost_up VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while the bottom hold is idle
xbstupd boost_up boost_up VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbstupo boost_split boost_up VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbstupq CTRLO CTRLO boost_split VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fades out above tap16
xbstupr VSS tap16 boost_split VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair, tail IBA
xiba IBA IBA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps IBA near VDD-0.7 v at 8 ua, l=4 for a 1 % copy
xibac steer_diode IBA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsteerd steer_diode steer_diode VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsteert steer_tail steer_diode VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for 0.15 v of headroom at 8 ua
xsteerb IBT tap18 steer_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion up to 4 ua a side
xsteerl IBL CTRLI steer_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-up hold
* Y, Z and VREF are tied to X until the timer has run about 6 us on the smaller of IDET/64
* and IAGC/16, so the hold outlasts the supply ramp and the ITUNE pin's settling. Started from
* the ramp instead, the core rang at 0.3 v or more before any loop could act.
xtimsrc timer_source IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about IDET/64
xtimtune timer IAGC timer_source VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about IAGC/16, in series so the smaller one sets the current
xtimcap timer VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pf
xtimap timer_n timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar current on the slow ramp
xtiman timer_n timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimbp release timer_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimbn release timer_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdp hold release VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdn hold release VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdy Y hold kick VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 kohm at ss against 40 pf in range L
xholdz Z hold X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdr VREF hold X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypasses the 7 us reference filter

* integrator hold, about 4 us at ITUNE 8 uA
* The hold lets side2 settle under the held integrator capacitor after the detectors find the
* peaks, so the release does not kick CTRLO. The envelope runs open loop meanwhile and grows
* about 1 % a cycle for every millivolt between the preset and the balance. A 17 us hold let the
* extracted core overshoot 1.4 at tt and up to 3.7 with mismatch. The hold runs on the smaller
* of IDET/16 and IAGC/32, so it scales with the side2 time constant.
xtim2src timer2_mid IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about IDET/16
xtim2tune timer2_source IAGC timer2_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about IAGC/32, in series
xtim2en timer2 hold timer2_source VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ counts from the end of the first hold
xtim2cap timer2 VSS sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ 0.2 pf
xtim2capl timer2 timer2_switch sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ 0.2 pf more in range L, where the integrator capacitor is larger
xtim2sw timer2_switch range_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtim2ap timer2_n timer2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtim2an timer2_n timer2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtim2bp release2 timer2_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtim2bn release2 timer2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold2p hold2 release2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold2n hold2 release2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The switch on CTRLO opens on the slow edge of timer2_n, before the preset divider is cut.
* Opened together with the divider, it let CTRLO follow the preset node down by 2 mv.
xholdc CTRLO timer2_n preset VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator preset, 8.5 mv above VDD/2
* The main divider is too weak to charge the integrator in time, so a stiff one draws
* 19 ua for the length of the hold. Its top resistor is 1.9 % short, because the balance of the
* extracted core at ITUNE 8 uA sits 4 mv above VDD/2 at tt and 7 to 9 mv above it at ss_hot.
* Narrow 0p35 resistors spread the preset by 3 mv (one sigma) with mismatch, which alone grows
* the envelope about 3 % a cycle while CTRLO is held.
xpresetp preset_top release2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide enough to match the nfet below within a millivolt
xpresett preset_top preset VSS sky130_fd_pr__res_high_po_1p41 l=197.6 $ 47 kohm less 1.9 %
xpresetb preset preset_bottom VSS sky130_fd_pr__res_high_po_1p41 l=201.4 $ 47 kohm, wide for a 0.8 mv spread of the preset
xpresetn preset_bottom hold2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start offset
* Y is held 0.05 v above X, so the oscillator starts at about 0.7 of its final amplitude and
* the loop brings it up. At 0.09 v the first cycle reached 1.2 to 1.5 times the final amplitude
* at ss_hot with mismatch, where the loop settles as low as 78 mv. 1.5 ua of IDET through
* 34 kohm, both gated by the hold.
xkicksrc kick_source IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one IDET unit
xkicksw kick release kick_source VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickr kick X VSS sky130_fd_pr__res_high_po_0p35 l=36 $ 34 kohm

* wire loads
cwctrl CTRLO VSS 10f $ wire load
cwibt IBT VSS 10f $ wire load
cwibl IBL VSS 10f $ wire load

.ends agc
