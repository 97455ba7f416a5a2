.subckt capbank VDD VSS Y Z RANGE

* Each unit is its own instance so that it draws its own mismatch. Units are 24 by 24 um (1.17 pF),
* eight to a c_h, so that the 8 by 8 array and its ring of dummies fit in 0.07 mm2. The top plate (c0)
* faces Y or Z and the met3 bottom plate (c1) faces VSS or a switch. The dummies are shorted to VSS
* and left to the layout.

* c1 fixed, one c_h
xcyf1 Y VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcyf2 Y VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcyf3 Y VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcyf4 Y VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcyf5 Y VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcyf6 Y VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcyf7 Y VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcyf8 Y VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* c1 switched, three c_h
xcys1 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys2 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys3 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys4 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys5 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys6 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys7 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys8 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys9 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys10 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys11 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys12 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys13 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys14 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys15 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys16 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys17 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys18 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys19 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys20 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys21 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys22 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys23 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcys24 Y plate_y sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* c2 fixed, one c_h
xczf1 Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczf2 Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczf3 Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczf4 Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczf5 Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczf6 Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczf7 Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczf8 Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* c2 switched, three c_h
xczs1 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs2 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs3 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs4 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs5 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs6 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs7 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs8 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs9 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs10 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs11 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs12 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs13 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs14 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs15 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs16 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs17 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs18 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs19 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs20 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs21 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs22 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs23 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xczs24 Z plate_z sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* range switches, gate high in range l
* In range h the plates float. After a change from range l at a peak of Y, a plate dips to -0.2 V
* at the troughs until its own leakage lifts it, which adds about 45 nS of loss at 85 C for a
* millisecond or more.
xswy plate_y switch_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 fingers, 25 ohm at ss 85 c keeps range l under 0.04 deg
xswz plate_z switch_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 fingers, 25 ohm at ss 85 c keeps range l under 0.04 deg

* schmitt input, inverting
xsp1 schmitt_p RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet width for pfet mobility
xsp2 schmitt RANGE schmitt_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet width for pfet mobility
xsn2 schmitt RANGE schmitt_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the pin
xsn1 schmitt_n RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the pin
xspf VSS schmitt schmitt_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the falling threshold
xsnf VDD schmitt schmitt_n VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets the rising threshold

* gate buffer
* Each switch is a single nfet to VSS and nothing else drives its plate, so no two devices can
* conduct against each other and no break-before-make is needed.
xbn1 range_buf schmitt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of about 4
xbp1 range_buf schmitt VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about 4
xbn2 switch_gate range_buf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet width
xbp2 switch_gate range_buf VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.2 pf of gates and wire

.ends capbank
