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
ITUNE 32 uA. Status: open, see the attempts below.

Conveyor headroom at ITUNE 32 uA
--------------------------------

At ITUNE 32 uA the top current source of the conveyor stack (xmat) and its bottom sink (xmab)
were 84 and 49 mV into triode at rest, and the OTA tails 231 mV (``headroom`` bench). The
first-cut oscillator did not start at 32 uA. The lvt diode pair at 8 uA per branch leaves too
little of the supply for the two sources, and the OTA tails carry 32 uA each in a 8/2 device.
Status: open with the conveyor attempts.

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
