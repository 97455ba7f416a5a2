.subckt bias VDD VSS ITUNE IREF IA IBA IAGC IBUF1 IBUF2 IVCM IDET

* Every branch is one unit stack, a long 4/8 device under a wide 32/1 cascode with the same gate.
* The cascode holds the long device's drain near 0.1 to 0.2 V, so an output stays within 1 % from
* 0.6 to 1.5 V with no separate cascode bias. The count m (with mult equal to it) sets each ratio.
* Note that mult alone does not scale the kit device's current.

* tune input, 8 units
xtunec ITUNE ITUNE tune_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 mult=8 m=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, 1/8 of the unit's W/L
xtune tune_mid ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long unit for matching and low gds

* ia, ITUNE/4
xiac IA ITUNE ia_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 mult=2 m=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit
xia ia_mid ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* iba, ITUNE/4
xibac IBA ITUNE iba_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 mult=2 m=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit
xiba iba_mid ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* iagc, ITUNE/8
xiagcc IAGC ITUNE iagc_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit
xiagc iagc_mid ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* ref input, 10 units
xrefc IREF IREF ref_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 mult=10 m=10 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit
xref ref_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 mult=10 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* ibuf1 and ibuf2, IREF/2 each
xbuf1c IBUF1 IREF buf1_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 mult=5 m=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit
xbuf1 buf1_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xbuf2c IBUF2 IREF buf2_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 mult=5 m=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit
xbuf2 buf2_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* ivcm, IREF
xvcmc IVCM IREF vcm_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 mult=10 m=10 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit
xvcm vcm_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 mult=10 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* idet, 3 iref/5, so the detectors keep their loop gain at 1.6 mhz
xdetc IDET IREF det_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 mult=6 m=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit
xdet det_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

.ends bias
