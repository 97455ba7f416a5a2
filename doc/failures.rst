Design failures
===============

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

The tune bench refuses a frequency unless V1 holds 80 to 120 mV steadily. At ITUNE 0.5 uA the
amplitude loop at ss still drifts by about 2.5 % over the last 20 of 400 cycles, at ff, 85 C it
settles near 68 mV because leakage adds to the small droop current, and at 32 uA in range L at ff
it settles at 124 to 131 mV. Status: open, on the pending list.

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
run on the smaller of IDET/64 and IAGC/16. Y is held 0.1 V above X, so the core starts near its
final amplitude, and the integrator is held at VDD/2 (the even split) for another 2.5 us in
range H and 8 us in range L while the detectors find the peaks. Released together with the
states, the loop read zero amplitude and its proportional path drove full IBT. The overshoot
is now 1.19 at the typical corner and 1.0 to 1.34 at four of the five corners; ss_cold still
reads 1.53 (V2) from a slow swing of the envelope after the release.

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
integrator capacitor was four times that of range H. It is now twice (5 pF more in range L),
which gives an overshoot of 1.21 and settling in 6 cycles at the typical corner, with a phase
margin of 83 degrees there.
