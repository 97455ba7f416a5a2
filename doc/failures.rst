Design failures


Each entry gives what failed, its cause and the fix. Figures are from the schematic at the
typical corner unless an entry says otherwise.

Conveyor linearity at the THD point
-----------------------------------

With Y swinging 100 mV about X at 200 kHz and ITUNE 0.7 uA (the THD point at the typical
corner), the X current of the first-cut conveyor had 12.4 % HD3 and 17 % HD2 (``linearity``
bench). The translinear pair is in weak inversion there, so its X current follows a sinh law
instead of the square law that makes a class-AB pair linear. The same sizing has no headroom at
ITUNE 32 uA. Fix: the conveyor is split into two slices. A slice near moderate inversion (nfet
1/3, pfet 2/1) carries the low end, and above a knee current its bias spills into a
weak-inversion slice sized for the headroom at 32 uA. Each slice has its own
Krummenacher-Joehl pair with tails from the same bias, so gm Rx stays near 1. The X current HD3
is now 2.2 % at the typical THD point (ITUNE 0.9 uA) and the THD of V1 is 0.42 to 1.27 % over
the five corners (thd bench). The THD stretch row of 0.5 % is still missed, mostly by HD2 from the
low slice's n and p imbalance.

Conveyor headroom at ITUNE 32 uA
--------------------------------

At ITUNE 32 uA the top current source of the conveyor stack (xmat) and its bottom sink (xmab)
were 84 and 49 mV into triode at rest, and the OTA tails 231 mV (``headroom`` bench). The
first-cut oscillator did not start at 32 uA. The lvt diode pair at 8 uA per branch leaves too
little of the supply for the two sources, and the OTA tails carry 32 uA each in a 8/2 device.
The amplitude and loss pairs (2/2 at 4 uA) pushed their tail node up to VDD, so no negative
conductance was left. Fix: the two-slice conveyor above, with 24/1 pairs on 16/2 tails. The worst
device keeps 94 mV above Vdsat with the swing at the typical corner, and the oscillator runs at
32 uA at every corner.

X level of the references block
-------------------------------

The X buffer first aimed at 0.85 V. A sweep of the conveyor's margins against the X level showed
that the stack has the most room near 0.77 to 0.79 V, and that at 0.85 V the top source delivered
5.9 uA instead of 8 uA at ITUNE 32 uA. The replica now sets X near 0.79 V at the typical corner.

X buffer output impedance
-------------------------

The flipped follower first measured 226 ohm at ff, 1.89 V, 85 C because its shunt device had only
0.3 V of gate drive, which pushed the 20 uA feed into triode. At ss, 1.71 V, 0 C it measured 112
to 142 ohm because the short follower had low output resistance with 0.19 V across it. The
shunt is now denser and carries 42 uA, the feed is a long low-density device, and the follower
is 1.5 um long. The output impedance is 43 ohm at tt and 61 ohm at both extreme corners.

VREF offset
-----------

VREF first sat 12 mV below X because its copy was a narrow device beside a wide follower, so
their thresholds and drain voltages differed. It is now built from one follower unit with a
diode in its drain, and sits 1.8 mV below X.

Output buffer level
-------------------

With X at 0.79 V the first output buffer (nfet_01v8_lvt 20/0.5 at 50 uA) put V1 at 0.215 V, so
its troughs came within 0.12 V of VSS and squeezed the sink. The follower is now 40/0.5 at 25 uA,
near weak inversion, which puts V1 at 0.29 V with a gain of 0.978.

Buffer sink at the fast, hot, low-supply crossing
-------------------------------------------------

At ff, 1.71 V, 85 C (a crossing outside the sign-off corners) the V1 buffer's sink, ten 4/1
units at 25 uA, kept only 37.6 mV above its Vdsat at V1's trough, against the 50 mV of the
buffer_room row. The lvt follower's Vgs is least there, so V1 sits lowest, and the sink's Vdsat
is largest when hot. Fix: twenty units at the same 25 uA, with the mirror's diode doubled to keep
the ratio. The sink moves into weak inversion and keeps 55.0 mV at that crossing and 78.4 mV at
ss_hot (was 60.9 mV), osc bench on the extracted core, ITUNE 8 uA, range H.

Floating plates after a change to range H
-----------------------------------------

In range H the switched plates of the capacitor bank float at the level they had when their
switch opened. If it opens at a positive peak of Y, the plate dips to about -0.2 V at the
troughs, where the switch's drain junction and reverse channel conduct and add 44 to 50 nS of
loss at 85 C for a millisecond or more. No keeper is added, because a keeper in series with
3 C_H would load Y and Z with loss at every frequency. Benches that start from rest do not see
the effect.

Bias mirror ratios set by width
-------------------------------

Mirror ratios first set by device width missed by up to 30 % (a 2.6 to 1 ratio came out 2 to 1),
because the kit's models are binned by width. Every ratio in the conveyor is now a count of equal
units.

Block bench bias
----------------

The first linearity bench fed both of its conveyor instances from one set of sinks, so each got
half its bias, and its 10 Mohm shunts drew about 0.13 uA from pins near 1.3 V against an IA of
0.175 uA. Block benches now give each instance its own sinks with the 1 Gohm and 1 pF of a
cascoded mirror. The macro benches keep 10 Mohm on ITUNE and IREF as the source impedance of the
bench.

Peak detector
-------------

A symmetric OTA in the top detector read 6 mV above the peak because drain-induced barrier
lowering in its output mirror made the output current too large. It is now a five-transistor OTA
with a small sink mirrored into the hold. Chargers that carried 0.25 uA at balance overshot the
hold by 3 to 5 mV at 50 and 200 kHz, so their balance current is now 20 to 50 nA. At ff, 85 C the
lvt pfets leaked 2 nA with no gate drive and pushed the holds past the peak, so every off-state
device facing a hold or the integrator output is a regular-threshold device.

Amplitude loop start-up
-----------------------

After the supply ramp the bottom hold kept a low value of V1 from mid-ramp, so the loop read
180 mV for about 20 us and wound toward the loss pair. The bottom hold capacitor now returns to
VDD, the charger current is limited to IDET/16, and idle monitors switch in a faster droop for a
hold that V1 no longer reaches. A release of the integrator to full IBT while a hold was idle
locked the loop at 193 mV and was removed. Slew boosts in both directions made the loop burst
with a period near 100 us, so only a gated upward boost is kept.

Amplitude loop clamps and margin
--------------------------------

The low clamp never conducted because its pair tail sat only one Vsg above the integrator
output, and the high clamp's regular-threshold pfet needed about 1 V to conduct. The low clamp
now rectifies into an nMOS diode mirrored into the output and the high clamp is an nMOS pair
sinking from the output. The margin first read 27 to 30 degrees because large side loads put a
20 to 50 kHz pole on the proportional node and a droop of 1 mV a cycle left the holds slew
limited. Smaller side loads and three times the droop give 60 to 82 degrees over the corners.

Detector bias at the top of range H
-----------------------------------

At ITUNE 32 uA the typical frequency is 1.58 MHz, where detectors biased from 2 uA lost their
loop gain and read low, so V1 grew to about 270 mV. IDET is now 3/5 of IREF (6 uA) and V1 holds
104.9 mV there.

Amplitude at the ends of the tuning range
-----------------------------------------

The tune bench refuses a frequency unless V1 holds 80 to 120 mV steadily. It first started from
an operating point, where the integrator rests on its low clamp because V1 does not swing, and
the integrator then slewed for hundreds of cycles, longest at ITUNE 0.5 uA. The bench read 162
and 204 mV, still falling, in range H at tt and ss_cold. It now ramps the supply and the
references from rest like the osc bench, so the loop starts from its own preset, and reads
96.2 mV and 0.04 % drift there at tt.

At ITUNE 0.5 uA in range L at ff, 85 C, V1 settled at 39 mV. The side nodes stood 22 mV apart
because the integrator pump, a cascoded lvt mirror, gave 1.7 times its input of 0.36 nA. An lvt
diode carries that current at a Vsg near zero, where the copy depends on its Vds. A regular
pfet cascode in its place left no headroom for the integrator copies at ss, 0 C, so CTRLO fell
onto the low clamp. The pump is now a plain mirror of regular 4/4 pfets, and V1 holds 101.3 mV
there.

At ITUNE 32 uA in range L at ff, V1 settled at 124 to 131 mV. The idle monitors' 15 fF
capacitors timed out between two peaks at that period, so the faster droop ran every cycle
and the bottom hold sat 52 mV above the trough. The monitor capacitors now grow four times in
range L with the period, and V1 holds 118.1 mV at ff, 85 C.

Recovery after a change to range L
----------------------------------

After a change from range H to range L at ITUNE 8 uA, V1 rang at 340 to 370 mV and took 111 to
123 cycles to return within 10 % (tt, ff_cold), and longer at ss_hot. Three changes were run
at tt. Segments of 200 cycles instead of 120 in the rangeswitch bench only made the reading
steady (111 cycles, 7 % drift before, 113.5 cycles after). An edge detector on RANGE that
restarted the power-up hold gave 113.5 cycles, and probing showed why: CTRLO fell by 0.23 V onto
the low clamp at the change. The range L integrator capacitor's switched plate had floated in
range H at its power-up level, 0.5 V above side2, and shared that charge with CTRLO when the
switch closed. The switch is now also closed during the power-up holds, so the plate holds the
working capacitor's charge in range H, and the recovery takes 30.9 to 43.3 cycles over the
five corners. The edge detector was dropped.

Joining that capacitor to side2 for the whole power-up sequence loaded side2 during the
integrator hold and raised the start overshoot at ITUNE 32 uA in range H from 1.25 (ff_cold)
and 1.23 (ff_hot) to 1.41 and 1.54. Joined only during the first hold it gave 1.37 and 1.33,
and a smaller switch (1/0.15 instead of 2/1, less channel charge into side2) gave 1.35 and
1.32, so the overshoot_h_high row is open at ff. Status: on the pending list.

Loop-gain reading from a slewing integrator
-------------------------------------------

The agc bench read -149.7 degrees for one mismatch sample at ss_cold (ITUNE 8 uA, range H) and
47 to 79 degrees for the others, with gains that did not fall with frequency. The bench started
from an operating point with CTRLO on the low clamp, and the integrator was still slewing 0.3 mV
a microsecond when the tones were read, 64 mV over the record. The bench now starts CTRLO from
the VDD/2 preset, waits 250 cycles before the tones and fits the last 300 of 600 cycles. The
extractor refuses a record whose return drifts by more than ten times the injected tone. The
same samples read 71.2 to 80.2 degrees.

Loop-gain reading of the X buffer
---------------------------------

With the two-slice conveyor as its load, the continuous phase of the X buffer's loop gain slipped
a whole turn near 2 MHz, where the gain falls smoothly, and the bench printed -283 degrees for a
margin of 77 degrees. The bench now reads the margin modulo 360.

Start-up set by clipping
------------------------

From the supply ramp the first-cut macro overshot its final amplitude 6.3 times (V2, range H,
ITUNE 8 uA, typical corner) and took 66 cycles to come back within 10 %. Y and Z start at 0 V
and reach their rest point near 0.79 V within about one cycle once the bias appears, which rings
the core at 0.3 V or more, and with the integrator resting at full IBT the envelope grows by
about 1 neper a cycle. Even at full IBL the ramp alone left a first cycle 1.55 times the final
amplitude. Fix: a power-up hold in the amplitude loop ties Y, Z and VREF to X until a timer has
run on the smaller of IDET/64 and IAGC/16. Y is held 0.09 V above X, so the core starts near its
final amplitude, and the integrator is then held at VDD/2 (the even split) while the detectors
find the peaks and the side nodes of the error amplifier settle. Released together with the
states, the loop read zero amplitude and its proportional path drove full IBT.

Detector reference off the middle of V1
---------------------------------------

The two peak comparisons were made against tap9 and tap5 (0.45 and 0.25 V at 1.8 V), whose
middle sits 70 to 100 mV above the middle of V1 at the slow corners. Both weak-inversion pairs
were then steered far off balance and the error amplifier lost about two thirds of its gain at
ss_cold. The references are now tap8 and tap4, 0.1 V either side of 0.3 V.

Slow amplitude loop at the bottom of range L
--------------------------------------------

At ITUNE 0.5 uA in range L the amplitude still drifted by 1 to 2 % over the last 20 of 300
cycles, because the integrator charge a cycle falls with ITUNE to the power 0.45 and the range L
integrator capacitor was four times that of range H. It is now twice that of range H.

Integrator pump that never settled
----------------------------------

At ss_cold (ITUNE 8 uA, range H) the envelope swung from 78 to 132 mV and back over about 70
cycles after the start while CTRLO moved by 3 mV. Device currents showed the integrator's
source half, a pMOS mirror of 128 um² gates carrying 1 to 3 nA, passing 20 to 80 pA for the
first 100 us, because its time constant was near 45 us and it started far from its operating
point. Only the sink half acted, so CTRLO drifted 13 mV the wrong way while V1 stood 30 % above
its final amplitude. Fix: a 16 um² mirror. The overshoot at ss_cold fell from 1.53 to 1.05.

Integrator preset below the even split
--------------------------------------

The preset divider that holds CTRLO at VDD/2 during the integrator hold was switched by a pfet
of twice the on-resistance of its nfet, so the preset sat 4.5 mV low, on the IBT side, and the
envelope grew by about 8 % a cycle while the integrator was held. The pfet is now 10/0.15.
The CTRLO switch also opened one inverter delay after the divider's pfet, so CTRLO followed
the divider down by 2 mV at the release and the start overshot 1.2 at ss_cold. That switch now
opens on the slow edge of timer2_n, before the divider is cut.

Release kick from the side nodes
--------------------------------

While CTRLO is held, the integrator capacitor loads side2, so side2 settles with a time
constant of about 6 us at ITUNE 8 uA after the detectors find the peaks. A release 2.5 us after
the states kicked CTRLO by 10 to 20 mV toward IBL and the envelope fell to 30 % of its final
value before the loop caught it. The integrator hold now runs on the smaller of IDET/16 and
IAGC/32 (about 17 us at 8 uA), so it scales with that time constant. A replica of side2 for
the held bottom plate missed the real level by 8 to 30 mV, because the units of different width
fall into different model bins, and tying side1 to side2 during the hold settled no faster.
Both were dropped.

Proportional gain of the amplitude loop
---------------------------------------

With the pump working the loop crossed over near f0/12 at ITUNE 8 uA and f0/10 at 32 uA, where
the peak detectors' delay left 57 and about 30 degrees of margin. A capacitor from CTRLO to VSS
lowered the proportional gain but loaded side2 and put a pole at the crossover (46 and 29
degrees). Both side loads now carry 3 IAGC/64 more than the error pairs give them, which lowers
the proportional gain 2.5 times without a new pole, and the integrator capacitor is 6 pF so
the integral zero moves down with it. The margin is 62 to 83 degrees over the corners at
8 uA and 48 to 53 degrees at 32 uA at tt and ss.

Amplitude loop across the tuning range
--------------------------------------

The loop's crossover follows ITUNE over f0, which follows ITUNE to the power 0.55, so the
crossover moves from about f0/10 at 32 uA to f0/90 at 0.5 uA, and the integral zero moves
with ITUNE. No single proportional gain gave 45 degrees at both ends. At 32 uA the balance of
CTRLO also sits 6 to 8 mV above the VDD/2 preset, from the excess phase of the core near
2 MHz, so the envelope grows about 15 % a cycle during the integrator hold at ff. At 0.5 uA
the integrator currents are 0.3 to 0.6 nA (see the amplitude at the ends of the tuning range for
the pump). Status: open for the margin at both ends, on the pending list. A larger range L
integrator capacitor (24 pF) made the range L loop slower still (162 cycles to settle) and was
dropped.

Deep n-well tap of the conveyor pockets
---------------------------------------

The first drawn core shorted VDD to Y and X (``signoff extract`` on the core). The n tap that
ties each deep n-well ring to VDD ran along the top of the ring, and its met3 stub landed 0.2 um
from the source stub of the first nfet in the pocket, so the two stubs merged. The tap now runs
down the left side of the ring, clear of every device column.

Off-grid vertices in the drawn core
-----------------------------------

Stub columns placed at fractions of a device's width gave vertices off the 5 nm grid, and KLayout
reported them together with vias of the wrong size where two overlapping copies merged. Every
coordinate of the layout script is now snapped to the grid.

MIM spacing in the capacitor array
----------------------------------

With 0.4 um between each bottom plate and the met3 lines in the column gaps, Magic counted 1,324
violations of the 1.34 um spacing between a MIM and unrelated met3 (capm.11), a rule that the
KLayout deck holds at 0.5 um only. The plate lines moved to met2 under 0.6 um met3 tabs, and the
gaps became 1.8 um, which also keeps the array at 0.068 mm2.

Plate collectors crossing a trunk
---------------------------------

LVS of the bank found plate_y and plate_z shorted. The plate_z collector below the array ran on
met3 to its trunk across the met3 trunk of plate_y, which reached up to its own collector. The
trunks are now ordered so that the lower collector only crosses trunks that end below it.

Coupling between Y and Z in the bank
------------------------------------

The first array interleaved C1 and C2 units and ran a Y line beside a Z line in every gap. The
extraction showed 296 fF from Y to Z, which at 800 kHz and Rx near 20 kohm advances V2 by about
0.8 degrees. The quad bench read a phase error of 2.08 degrees at the typical corner on the
extracted core against 1.58 on the schematic. C1 now takes the two outer columns on each side and
C2 the middle four, each gap carries one net, and the Z collector sits below the array while the
Y collector sits above it. The coupling is 11 fF, every group keeps its centroid at the array
centre, and the quad bench reads 1.08 degrees at the typical corner on the extracted core.

Range pin of the bank testbench
-------------------------------

The first bank testbench took range H with RANGE low and read 39.3 pF for C_H. RANGE high selects
range H, where the switches are off. The testbench now drives RANGE high for c_h_pf.

Gate contacts of the range switches
-----------------------------------

Magic's generator puts the gate contacts of a multi-finger device with l = 0.15 um alternately
above and below the channel, because two contacts do not fit side by side. The layout script
expects every gate contact below the channel and refused the four-finger switches. Each switch
is now drawn as four single-finger copies of w = 10 um, which LVS merges back into one device.

Drawn fingers outside the schematic's width bin
-----------------------------------------------

The kit's models are binned by finger width, and Magic extracts every finger as its own device.
The high slice pfets (xm2b, xm4b, 9/0.75) were first drawn as two fingers of 4.5 um and the
amplitude and loss pairs (24/1) as four of 6 um, which put the extraction in a narrower bin than
the schematic. Both are now drawn with fingers of at least 7 um (xm2b and xm4b as one finger,
the pairs as two copies of 12 um), so they share the schematic's bin. The low slice OTA pair
(xmo1a, xmo2a, 8/2) keeps two copies of 4 um for its common centroid, and the extracted gm at
ITUNE 8 uA is 41.7 uS against 42.9 uS on the schematic at the typical corner. One 8 um finger
each gives 43.0 uS. The Z copy nfets (xm7, xm8, 6/1) are drawn as two copies of 3 um for the
same reason. Both pairs are now written in the schematic as the fingers that are drawn (4/2 and
3/1, two of each), so the schematic and the extraction use the same bin.

Quadrature phase on the drawn core
----------------------------------

With both cells drawn, the fundamental phase error at 800 kHz rose from 0.51 to 1.13 deg at the
typical corner and from 0.28 to 0.69 deg at ss, 1.71 V, 0 C (quad testbench, no mismatch).
Only the integrator that makes Z from Y sets the phase between V1 and V2, and with the bank
alone drawn the error stayed at 0.29 deg, so the delay sits in the conveyor's own nodes. Every
port and every net that spanned two rows ran on a trunk at the left edge of the core, so X and
the four gate lines of the translinear loop (low_n, high_n, low_p, high_p) carried 35 to 52 fF
each. Ports that stay in one channel are now labelled on their track, and the gate lines cross
from the bias row on short met3 jumpers. X is 43 fF and the gate lines 23 to 32 fF, and the
error is 1.00 deg at the typical corner and 0.58 deg at ss, 1.71 V, 0 C.

Trim search across the conveyor knee
------------------------------------

The first trim search took two steps of the typical tuning law (f proportional to ITUNE to the
power 0.55). Near 800 kHz the conveyor hands its bias from the low slice to the high one, and the
local exponent there is about 0.9 at ss, 1.71 V, 0 C, so the second step landed at 986 kHz at
that corner and 686 kHz at ff, 1.89 V, 0 C. The phase and ratio rows were judged at those
frequencies. The search is now a secant on log f against log ITUNE, bracketed within 0.5 to
32 uA, with at most six runs. Coarse steps run 150 cycles, and the figure comes from a run of
400 cycles of the measured frequency, which must land within 1 % of the target with V1 between
80 and 120 mV and steady within 2 % over its last 20 cycles. Otherwise the bench refuses. Short
runs read up to 2 % high at 200 kHz because the amplitude has not settled, so once a full-length
run exists it anchors the next step and the short runs only lend their slope.

Crossing phase at the top of range H
------------------------------------

At ss, 1.71 V, 0 C and 800 kHz the crossing phase was 2.54 deg from quadrature while the
fundamentals were 0.59 deg from it. The high conveyor slice (nfet 3/0.5, pfet 12/0.5 at 1.1 uA)
sat in weak inversion with its n half steeper than its p half, so a DC sweep of Y with Z held
gave 12.9 % HD2 and 8.0 % HD3 in the X current at 98 mV. Through the two integrators that
reached V1 as 2.4 % HD2 and 1.2 % HD3, and Z as 4.9 % and 3.3 %. Widening the pfet alone only
brought the HD2 to 11.7 %. The slice is now nfet 1.5/1 and pfet 9/0.75 in moderate inversion,
with its W/L ratio set for the least HD2, and its bias raised from a third to half of the
overflow so that the large-signal Rx stays at 18 kohm. The X current has 0.1 % HD2 and 2.7 %
HD3 there, V1 has 0.56 % and 0.52 %, and the phase error is 0.26 deg.

Low slice HD2 at the fast corners
---------------------------------

At 200 kHz at ff, 1.89 V, 0 C (ITUNE 0.57 uA) the THD of V1 was 1.25 %, mostly HD2, because
the low slice's n half is relatively stronger at the fast corner (4.6 % HD2 in the X current).
The same slice carries 800 kHz at ff, 1.89 V, 85 C, where the THD was 1.33 %. The low slice pfet
is now 2.5/1 instead of 2/1, which brings the X current HD2 to 3.0 % at the worst corner and
keeps it under 1 % at the others. The THD at 200 kHz at ff, 1.89 V, 0 C is now 0.89 %.

Start-up overshoot on the extracted core
----------------------------------------

On the schematic the start stays within 1.07 of the final amplitude at every corner (ITUNE
8 uA, range H). With the core and the bank from their extraction it reached 1.41 at tt, 1.31 at
ss_cold and 1.70 at ss_hot, and up to 3.66 with mismatch (ss_hot, sample 3, CI run of commit
ffa3db9). The extraction lowers gm by about 3 % and adds 1.2 pF of plate coupling on Y and on Z,
which moves the balance of CTRLO 4 mV above VDD/2 at tt and 7 to 9 mV above it at ss_hot. The
envelope grows about 1 % a cycle for every millivolt between the held CTRLO and the balance, and
the integrator hold kept CTRLO at its preset for 11 to 13 cycles after the states were released.
The worst seed also settles at 78 mV, so a start near 100 mV already read 1.2 to 1.5.

Four changes were run before the fix, on records of 100 to 120 cycles (tt and ss_hot, samples 1
and 3). Releasing CTRLO together with the states gave 1.41 at tt and 2.60 at ss_hot, sample 3,
because CTRLO stepped 8 to 10 mV toward IBT at the release. Probing showed that scale_p, one
diode at IAGC/64 against the l=8 gates of every tail and droop, took 25 us to settle after the
supply ramp, so the error amplifier was still starved at the release. With scale_p fixed and the
bottom hold tied to tap4 during the first hold, the release still stepped CTRLO 8 mV down (2.01
at tt), because side2 carries the power-up charge of the 12 pF held on it and sat 13 mV above
its level. Moving the held bottom plate to side1 only moved that charge to side1 (2.47 at tt).
Integrator copies of four units on side loads of 48 left the final amplitude of the worst seed
at 78.6 mV and its overshoot at 1.74. These were dropped.

Fix: the scale_p diode runs at IAGC/8 in eight units and settles within the first hold, so the
integrator hold is cut from 17 to about 4 us at ITUNE 8 uA (0.2 pF timer). The preset divider
uses wide resistors (its narrow ones spread the preset by 3 mV, one sigma) and sits 8.5 mV above
VDD/2, and Y starts 0.05 V above X instead of 0.09 V, so the oscillator starts near 0.7 of its
final amplitude. The first step (4 us hold, preset 4.5 mV up, 0.07 V start, narrow resistors)
read 1.02, 1.00 and 1.16 at tt, ss_cold and ss_hot and up to 1.46, 1.54 and 1.77 with
mismatch (sample 3 each). The second (wide resistors, preset 6.5 mV up, 0.05 V start) read at
most 1.20 over the five corners and three seeds (ss_hot, sample 3). The 9 pF range H integrator
capacitor of the next entry slows the catch-up after the hold and took that seed to 1.35, and
2 mV more on the preset brought it back. The fix reads:


Corner    Nominal  Three seeds, largest  Settle, cycles

tt        1.000    1.005                 21.3 to 42.4
ss_cold   1.000    1.000                 19.3 to 47.2
ss_hot    1.034    1.212 (sample 3)      22.4 to 43.4
ff_cold   1.000    1.000                 45.9 to 58.3
ff_hot    1.000    1.000                 55.2 to 64.7


The raised preset works against the low end of range H. At ITUNE 0.84 uA and ss_cold (150 kHz,
the thd trim point) the balance sits about 6 mV below VDD/2, so the envelope decays while CTRLO
is held. V1 falls from 61 to 23 mV during the hold and reaches 90 % of its final amplitude after
129 cycles, against about 110 before the change (98 with the 6 pF capacitor and the 6.5 mV
preset). No row covers this point. Status: open.

Amplitude loop margin at ITUNE 32 uA on the extracted core
----------------------------------------------------------

With the core and the bank from their extraction, the loop kept 41.9 degrees at ff_cold and
52.1 at ff_hot (range H, CI run of commit ffa3db9), with the crossover near 92 and 73 kHz. The
crossover is set by the proportional path and stays put, while the integral zero follows the
side load's gm and rises with ITUNE. The range H integrator capacitor is now 9 pF instead of
6 pF, which lowers that zero by a third, and the range L capacitor that joins it is 3 pF, so range
L keeps 12 pF. The margin reads:


Corner    6 pF, deg    9 pF, deg              Crossover, kHz

tt        56.5         61.2                   73.9
ss_cold   86.1         91.2                   58.5
ss_hot    62.7         67.5                   52.0
ff_cold   41.9         47.0                   91.1
ff_hot    52.1         57.3                   72.5


The 6 pF column is from the CI run of commit ffa3db9. The slower integrator costs start-up
margin at ITUNE 8 uA (see the entry above) and lengthens the settling there by about 20 cycles
at the fast corners.

Loop-gain reading at the bottom of range L
------------------------------------------

At ITUNE 0.5 uA in range L the agc bench read no margin at ss_cold and ss_hot in the CI run of
commit ffa3db9, because the loop gain did not cross unity between its tones. From the VDD/2
preset the integrator at ss_cold fell to 0.80 V and reached its balance near 0.835 V only after
about 8 ms, which is where the tones began and the fit started, so the lowest tones were read on
a drifting loop (-2.5 dB at f0/80, where the settled loop reads 0 dB). Fix in the bench: in
range L the tones start after 400 cycles of the expected frequency, begin an octave lower at
f0/160 and run to 1000 cycles. The same corners then read 95.2 degrees at ss_cold (crossover
472 Hz), 90.3 at tt and 82.2 at ff_hot (signoff sim of commit e8491f7, extracted core and bank).

Amplitude dip at the bottom of range H
--------------------------------------

The thd trim at ss_cold refused its record in the CI run of commit ffa3db9. At ITUNE 0.84 uA in
range H (150 kHz) the preset lies 6 mV on the damping side of the balance (0.849 V), so the
envelope falls from 95 to 37 mV while the integrator is held. On release CTRLO steps up a
further 9 mV, because the top and bottom holds still carry the peaks of the first ring, and V1
falls to 3.5 mV before the integrator brings it back. V1 reaches 90 % of its final 92.4 mV
after about 120 cycles. The trim's short run ended in the regrowth, where its cycles cannot be
counted. Fix in the bench: a short run whose cycles cannot be counted is run again at full
length, and the thd row at ss_cold reads 0.646 % (signoff sim of commit e8491f7). The dip
itself belongs to the start-up of the amplitude loop. The preset raised for the extracted
balance at ITUNE 8 uA deepens it (see the start-up overshoot above), and it stays on the pending
list.

Bench lengths cut for the CI budget
-----------------------------------

The CI run of commit ffa3db9 took 61 minutes. The start-up benches were cut from 300 to 200
cycles at 50 points a cycle, the trim search to 100-cycle steps and a 250-cycle final run, and
the agc bench to 400 cycles in range H, which brought the CI run of commit 0fe22f0 to 23
minutes. Two of the cuts went too far. At ITUNE 0.5 uA in range H at ss_cold the 250-cycle tune
record ended with V1 at 84.6 mV and still rising 2.25 % over the measured cycles, so the
range_h_low row had no figure there; the tune bench runs 400 cycles again and reads 90.3 mV,
steady within 0.44 %. The quad trim at 50 points a cycle of its expected frequency left 798 and
799 points in the 16 cycles of the THD, one or two short of the 50 a cycle that it needs, in
three schematic runs (tt nominal and sample 2, ss_cold sample 3); it now runs 64 points a cycle.

The CI run of commit 2fbc177 took 27 minutes, and that of commit 6d76c85, with the same benches,
31.5 minutes, because the same runs took 20 to 55 % more CPU time and the five rangeswitch runs
started 27 minutes in. The benches are now listed longest first, the rangeswitch segments are
150 cycles, the tune bench keeps 400 cycles only below 1 uA, and the thd trim runs 64 points a
cycle. The CI run of commit 7ce9733 still took 32.5 minutes: its runs were slower again, and the
runs start in the order of the rows, so the range L and 32 uA agc runs of the last own rows
started last.

The model bench and its planted fault add about 20 CPU minutes at five corners. To make room,
the rows with the longest runs (loop_pm_l_low, loop_pm_h_high, recover) now come first among the
own rows, the trim search starts each corner from its own tuning law (ITUNE and local exponent
at 200 and 800 kHz by process and temperature, from the landing currents of the CI run of commit
e06ba03) and steps straight to a full-length run when the short run is within 5 %, the agc bench
runs range L for 800 cycles at 25 points a cycle with its tones from cycle 300, and the extractor
tests call the command line in the test process. The tune bench runs 32 points a cycle instead
of 50, which moves its frequencies by 0.1 to 0.23 % (ss_cold and ff_cold at 0.5 and 32 uA in
range H) and its amplitudes by less than 0.3 mV. With ``signoff sim`` on 2 cores the quad bench at
ss_cold with three seeds fell from 19 runs (2500 cycles) to 10 (1600 cycles) with phase errors
within 0.01 degree of the old ones, the thd bench at five corners from 19 runs to 10 with THD
within 0.004 %, the range L agc runs from 377 to 170 CPU seconds with pm_deg within 0.8 degree
(94.4 and 82.1 at ss_cold and ff_hot), and pytest from 75 to 28 s.

With the model bench, its fault and the overshoot_l_top row in, ``signoff run`` of commit
70e4d4f spent 1613 s on its rows, on a machine that also ran the model sweep, so the osc,
rangeswitch and range H agc benches now run 40 points a cycle instead of 50. At ITUNE 8 uA in
range H that moved the osc figures at ss_hot and ff_cold by at most 0.02 degree of phase, 0.03 mV
of amplitude and 0.04 mV of sink margin, the recovery at ss_hot from 51.02 to 51.01 cycles, and
the loop margin at 32 uA, ff_cold, from 48.39 to 48.50 degrees (``signoff sim``, one run each).

Two first tries missed. Taken straight from the landing currents, the law put the ff_cold trim
at 807.9 kHz, on the edge of the 1 % tolerance, so the table currents were moved to exactly 200
and 800 kHz with the local exponent, and every nominal trim now lands within 0.07 %. Near 800 kHz
at tt the local exponent is only 0.24 to 0.48, depending on the seed, so at tt sample 2 a direct
full-length step landed at -1.17 % and needed one more full-length run; the search absorbs it.

Sampled own rows judged at tt alone
-----------------------------------

The overshoot and settle rows asked for three seeds but listed no corners, and a sampled row
without a corner list is sampled at the typical corner alone, so both rows were judged on the
three tt seeds only. The osc runs at the other corners were made for the startup row, and their
overshoot and settling went unjudged. Both rows now list the five corners. In the CI run of
commit 0fe22f0 those runs read overshoot 1.00 to 1.21 (ss_hot, sample 3) and settle 19.3 to
64.4 cycles.

Model block tables garbled by ngspice notes
-------------------------------------------

The first model core deck echoed its admittance table to stdout. ngspice writes its gmin-stepping
notes to stderr, and with both streams in one log a note landed inside a table line, so the
extractor refused the line at tt and ss_cold. Fix: every model block deck appends its table to
its own text file, which the extractor removes before the run and reads strictly, refusing any
line that is not a table row.

Model frequency from small-signal Rx and gm
-------------------------------------------

Fed with the small-signal Rx and gm of the extracted core, the model ran 4.1 % slow at ITUNE
0.5 uA in range H and 4.5 % slow at 8 uA in range L at tt, against the whole macro. 1/Rx at
100 mV of Y swing is 10 to 12 % above its small-signal value, gm about 1 % (``swing`` deck). Fix:
the model takes Rx and gm from the swing deck at the Y and Z amplitudes that the transistor run
reaches, which brings the error to 0.95 % or less at tt (model bench).

Growth of the envelope from the node losses alone
-------------------------------------------------

The first envelope model took its growth from the in-phase conductances alone, (G/C1 - Gz/C2)/2.
At an even split of IBA it then read -0.14 neper a cycle at ITUNE 8 uA range H, and the model
balanced near an IBT share of 0.56 while the transistors balance near 4 mV above VDD/2 on CTRLI,
a share just under one half. The quadrature parts of gm and 1/Rx (the lags of the Z copy and
the OTA, about 1.1 and 1.8 uS against 42 and 44 uS at 690 kHz) add a growth of +0.19 neper a
cycle. Fix: the model takes the growth at an even split from the natural frequency of the whole
measured two-port, (G + s C) v = 0, which gives +0.05 neper a cycle there, and adds only the
change of the describing-function conductance at Y with share and amplitude.

Integrator current read on a held CTRLO
---------------------------------------

With CTRLO held by a source in the opened loop bench, the current into CTRLO read +31 nA at an
amplitude of 0.6 of the reference at ITUNE 8 uA, the wrong sign for a low amplitude. The current
was the displacement current of the integrator capacitor, whose bottom plate (side2) was still
charging from power-up with a time constant of tens of cycles. Fix: the extraction fits the
per-cycle current of every segment as a static current plus C dv(side2)/dt with one shared
capacitance, and the segments near balance come first so that they fix the capacitance.

Operating point of the amplitude loop in dc sweeps
--------------------------------------------------

A nested dc sweep of Y and CTRLI on the macro with its amplitude loop took 3.9 CPU minutes for
369 points, because every point needed dynamic gmin stepping through the loop's holds and timer
nodes. Fix: the transfer and noise benches leave the amplitude loop out and split IBA between
IBT and IBL with two sinks. The steering pair's own split against CTRLI is read from a ramp in
the loop bench.

Spread of the settled amplitude with mismatch
---------------------------------------------

With mismatch the settled V1 at ITUNE 8 uA, range H and ss_hot read 106.1, 99.2, 78.1, 98.1,
134.7 and 79.5 mV over seeds 1 to 6 (nominal 95.0 mV, extracted core), 20.7 mV one sigma. The
runs were copies of the osc deck with the holds, the taps, CTRLO and the side nodes saved. Two
differences split the error. The held peak-to-peak less that of V1 is the detectors' share
(14.7 mV one sigma), and tap8 less tap4 less the held peak-to-peak is the share of the error
amplifier and the integrator (31.4 mV one sigma). The error amplifier's side loads carry five
times the current of one input device, so any mismatch between a side load and its copy into
CTRLO, or in the pump, is multiplied by five at the input. The copies were single units of
0.75/4.5, an lvt nfet of 5.5 mV·um.

Raising the mult of a group of devices in a scratch copy removes that group's mismatch and
nothing else. At seed 5 the detectors' share fell from -26.4 to -7.1 mV without the mismatch of
the detector mirrors (nfet 4/1), to -19.7 mV without that of the input pairs, and did not move
without the chargers, limits, droops and idle monitors. At seed 2 with two-by-two copies, the
integrator copies gave 25 mV of the 39 mV share of the error amplifier, the pump 8 mV and the
side loads and their bias 7 mV.

Three changes were run before the fix, each on seeds 1 to 6 at ss_hot and on the loop margin
at ITUNE 32 uA, ff_cold (47.5 degrees before):

- Copies of four units in series, four wide, and a 6/6 pump brought the amplifier's share to
  10.0 mV one sigma and V1 to 80.9 to 109.8 mV.
- Detector mirrors of 8/2 on top of that halved the seed 5 error (-18.8 mV) and brought V1 to
  85.3 to 106.1 mV (7.3 mV one sigma), but the margin fell to 43.7 degrees, and to 44.2 with the
  4/4 pump back. The mirrors alone kept 47.6 degrees, so the slow channel of the long stack
  cost the rest.
- Copies of two units in series, two wide, with the 8/2 mirrors kept 46.6 degrees but left the
  amplifier's share at 28.7 mV one sigma. Seeds 1 to 3 read 82.6, 117.6 and 74.2 mV at ss_hot
  and 81.7, 118.5 and 72.5 mV at ss_cold.

Fix: each integrator copy is four side-load units in series, three wide, so it carries a
sixteenth of the side current instead of a twelfth, and the detector mirrors are 8/2. The lower
integral gain wins back the margin of the long stack. Over seeds 1 to 6 at ss_hot V1 reads 86.1
to 107.0 mV (7.5 mV one sigma), the detectors' share 9.7 mV and that of the amplifier 11.9 mV.
Every run below is on the extracted core. The after column comes from ``signoff sim``, except
the range L point at ss_hot. That point and the before column of the range L and 32 uA points
come from the copies of the osc deck (the 32 uA ff_cold one of 120 cycles), the rest of the
before column from the CI runs named in the pending list.


Run                         Corner       Before                  After

loop margin, 32 uA, H       ff_cold      47.5 deg                48.3 deg
loop margin, 8 uA, H        ss_hot       not run                 69.3 deg
V1, 8 uA, H, seeds 1 to 3   ss_hot       78.1 to 106.1 mV        86.1 to 96.5 mV
V1, 8 uA, H, seeds 1 to 3   ss_cold      78.5 mV (sample 3)      84.8 to 95.8 mV
overshoot, 8 uA, H          ss_hot       1.21 (sample 3)         1.12
settle, 8 uA, H, cycles     ss_cold      19.3 to 47.2            38.1 to 58.9
settle, 0.5 uA, L, cycles   ss_cold      78.0                    89.5
settle, 0.5 uA, L, cycles   ss_hot       not run                 83.9
V1, 32 uA, H                ff_hot       112.4 mV                116.7 mV
V1, 32 uA, H                ff_cold      111.6 mV                114.7 mV


The lower integral gain slows the loop at the bottom of each range (next entry), and the range L
start at ITUNE 0.5 uA, ss_hot drifts 1.4 % over its last 20 cycles against 2 % allowed. The pole
of the larger detector mirrors adds 6 to 8 mV to the detectors' systematic peak-to-peak error
near 1.5 MHz, which raises V1 at 32 uA and ff by 3 to 4 mV.

Slow start at the bottom of range H
-----------------------------------

At ITUNE 0.5 uA, range H and ss_cold (112 kHz) V1 reaches 90 % of its final amplitude after 133
cycles (osc deck of 300 expected cycles, extracted core). The balance of CTRLO sits 5.6 mV below
VDD/2 there and the preset 8.2 mV above it, so V1 falls from 60 to 23 mV during the integrator
hold. The fall itself is not what makes the start slow. After the release CTRLO stays within
0.3 mV of its balance while the error decays with a time constant of about 57 cycles, which is
the integral zero of the loop counted in cycles. The integrator starts about 14 mV off its final
state, and the proportional gain from the held difference to CTRLO is near 0.2 (input devices
at IAGC/64 against side loads at 5 IAGC/64), so the slow part of the error starts near 70 mV.
The zero follows ITUNE to the power 0.45 in cycles, so the same preset error costs 3.5 times
fewer cycles at 8 uA.

Three changes were run at this point. None is in the circuit, and no row guards this start yet.

- With the single-unit copies, a preset at the balance (top resistor of the preset divider
  204.0 um) started in 29.6 cycles with an overshoot of 1.07. This confirms the cause, but the
  balance moves from 6 mV below VDD/2 here to 5.6 mV above it at 8 uA, ss_hot, and to 11.5 mV
  above it with mismatch, and runs of 120 cycles over four currents and five corners showed no
  single trend with ITUNE that a tracking preset could follow.
- With the integrator copies at a sixteenth (previous entry) the start takes 142.3 cycles. An
  integrator hold four times shorter (0.05 pF timer) took it to 98.6 cycles. At 8 uA, ss_hot,
  sample 3 it read an overshoot of 1.04 and settled in 17.8 cycles. The other corners, where a
  short hold let the release kick CTRLO before, were not run.
- A preset 2 mV above VDD/2 instead of 8.5 mV (top resistor 200.6 um) took it to 93.5 cycles. At
  8 uA, ss_hot, sample 3 the overshoot rose from 1.00 to 1.18 (settled in 44.3 cycles). ITUNE
  32 uA, where the balance sits 9 to 13 mV above VDD/2, was not run.

Status: open, on the pending list.

Side2 charged from the hold source in the loop bench
----------------------------------------------------

In the loop bench CTRLO was held at VDD/2 from the first time step, before the supply had ramped,
so the integrator capacitor started with VDD/2 across it. Side2 then had to pull that charge off
with its own bias of a few tens of nanoamps, which took about 60 cycles at ss_cold and ITUNE
8 uA, longer than the first segment. The fit read +5.8 nA of static current at 0.9 of the
reference amplitude (the wrong sign) and 4.95 pF for the 9 pF capacitor. Fix: the hold source
ramps with the supply, so side2 sits at its own level before the sine starts.

Integrator capacitance fitted across the detector's charge
----------------------------------------------------------

With side2 settled, most cycles of the loop bench hold a nearly flat side2, and the few that do
not are the first cycles of each segment, where the detector is still charging and the static
current moves with it. The shared-capacitance fit gave -3.7 pF at tt and -89 pF at ss_cold
(ITUNE 8 uA). Fix: the first 12 cycles of every segment are left out of the fit, which then
gives 8.1 pF at tt and 9.1 pF at ss_cold at every loop point of range H. A fitted capacitance
outside half to twice the drawn one, or a static current that does not change sign across the
amplitudes, now stops the extraction.

Integrator charge taken at the static side2
-------------------------------------------

The settling model set the integrator's charge at the end of its hold from the static side2
level. In the transistor start-up at tt and ITUNE 8 uA, side2 is still 8 mV above that level when
the hold ends, because it settles from the supply ramp against the held 9 pF. Once the hold ends,
CTRLO follows side2 down by those 8 mV within a cycle, the IBT share rises to about one half and
the envelope grows 5 to 6 % a cycle. The model instead left CTRLO at the preset, where the share
is 0.45, and the envelope decayed from 46 to 19 mV before the integrator turned it, so cycles90
read 79 against 40. Fix: the loop bench records side2 in its power-up run, and the model takes
the integrator's charge as the preset less side2 at the end of the hold.

Long spectrum beyond the swept span
-----------------------------------

At ff_cold, ITUNE 32 uA and range H, the two-state equation of the long spectrum stopped with a
step size below the time resolution. The loop balances there at 114 mV at Y, and while the IBT
share was still being searched the state left the swept span of 160 mV, where the ninth-order
Chebyshev series of the transfer curves diverges. Fix: beyond the swept span each curve continues
along its end tangent, which gives a THD of 0.51 % at that point.

Settling in range L at low ITUNE
--------------------------------

At ITUNE 0.5 uA in range L the model's cycles90 is 82 against 69 from the transistors at tt and
106 against 78 at ss_cold, so it misses the 30 % agreement at ss_cold. After the release the
envelope falls to 7 to 19 mV for 20 to 40 cycles there. In the transistors the held difference
then falls with it, from 54 to 11 mV within 20 cycles, because the idle monitors turn on their
larger droop, and the integrator sees the full amplitude error. The model droops at the one rate
read after a step down in the loop bench, so its detector holds a larger amplitude, its IBT share
trails that of the transistors by 0.03 to 0.05 and its envelope turns later. Modelling the idle
monitors needs a segment in the loop bench that stops V1 short of the holds for over 50 cycles.
It was not done.

Start-up overshoot at the top of ITUNE in range L
-------------------------------------------------

At ITUNE 32 uA in range L (310 to 450 kHz, above the band) the start overshot to 1.326 at tt and
1.372 at ff_hot (osc deck of 400 cycles at 64 points, extracted core, amplitude loop before the
integrator copies went to a sixteenth). The bottom hold returns to VDD, so it leaves the supply
ramp near 1.6 V and must slew to the trough of V1 at the charger limit. On its 4 pF in range L
that runs at 40 to 55 mV/us, so the hold reached the trough about 20 us after the integrator hold
had released CTRLO, 8 cycles at 430 kHz. Meanwhile the held difference read a negative amplitude,
and the proportional path and the integrator moved CTRLO 11 to 13 mV past its balance toward full
IBT, where the envelope grows about 13 % a cycle. In range H the same limit on 1 pF reaches the
trough within the power-up hold, and at lower ITUNE in range L the 20 us are fewer cycles.

Three states of the circuit were run. Every figure is from the extracted core and the largest
overshoot of V1 or V2.

- Before the integrator change (copies of a single unit at a twelfth), the osc deck of 400 cycles
  read 1.326 at tt and 1.372 at ff_hot, the figures on the pending list.
- With the integrator copies at a sixteenth and the 8/2 detector mirrors the integrator winds a
  quarter slower, and the 200-cycle osc bench read 1.000 at tt, 1.001 at ff_hot and ss_hot and
  1.253 at ff_cold. With mismatch at ff_cold it read 1.132, 1.036 and 1.986 over seeds 1 to 3.
  The cause was unchanged, so this was not a fix.
- Fix: three more limit units join the bottom charger's sink in range L, switched by RANGE, so
  the bottom hold slews as fast on its 4 pF as on its 1 pF in range H and reaches the trough
  within the power-up hold. CTRLO is then released on a true amplitude reading.

The fix reads (signoff sim, 200 cycles):


Run                             Corner       Overshoot          Settle, cycles   V1, mV

32 uA, L                        tt           1.059              22.9             103.2
32 uA, L                        ss_cold      1.012              27.8             97.4
32 uA, L                        ss_hot       1.064              25.9             99.0
32 uA, L                        ff_cold      1.067              19.9             108.7
32 uA, L                        ff_hot       1.063              22.0             110.2
32 uA, L, seeds 1 to 3          ff_cold      1.095 to 1.167     21.4 to 27.8     100.2 to 111.9


What remains is the dip before the loop takes over. The preset sits 8.5 mV above VDD/2 and the
balance at 32 uA in range L about 1 mV below it, so the envelope falls to 23 to 34 mV during the
integrator hold, and the integrator overshoots its balance while it brings V1 back. The final V1
is 2 to 3 mV lower than before at ff, because the bottom hold now follows the trough more
closely at 430 kHz. The tune bench at 32 uA in range L reads 110.3 mV at ff_hot and 97.4 mV at
ss_cold.

The added devices are off in range H. The rows that the amplitude loop touches read as before at
the nominal corners: V1 96.7 mV at 8 uA in range H at ss_hot (overshoot 1.037, settle 22.8
cycles), settle 89.5 cycles at 0.5 uA in range L at ss_cold and 83.9 at ss_hot (V1 90.5 and 87.7
mV, steady within 0.8 and 1.4 %), V1 116.7 mV at 32 uA in range H at ff_hot, and the loop margin
48.4 degrees at 32 uA in range H at ff_cold and 97.3 degrees at 0.5 uA in range L at ss_cold.
The recovery after a change of RANGE at 8 uA and tt reads 51.3 cycles, against 52.2 before
(rangeswitch bench). The two new devices shift the mismatch draws of every later device in the
netlist, so a seed after the change is a different sample from the same seed before it. At 8 uA
in range H at ss_hot, seeds 1 to 3 now read overshoot 1.000 to 1.001, settle 24.3 to 40.4 cycles
and V1 88.8 to 99.4 mV. Before the change seed 1 read an overshoot of 1.116 and seed 3 a V1 of
86.1 mV. The own row overshoot_l_top now holds this start to 1.3.
