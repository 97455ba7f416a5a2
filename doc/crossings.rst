Crossings
=========

The five sign-off corners move process, supply, temperature and the passives together. The
crossings below pull them apart: slow and cold at nominal passives, fast and hot at the low
supply, and the passives against the transistors at nominal supply and temperature. They are
defined in ``signoff/crossings/crossings.toml``, which adds these corners to the main
configuration, and ``make crossings`` runs each block's shortest bench once at every crossing.
CI does not run them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - MIM and poly
   * - x_ss_cold
     - ss
     - 1.71 V
     - 0 C
     - typical
   * - x_ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - x_ss_passives_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - x_ff_passives_high
     - ff
     - 1.8 V
     - 27 C
     - high

The block benches ran with ``--schematic`` because they probe devices inside the drawn cells.
The osc and agc benches ran on the extracted core and bank at ITUNE 8 uA in range H. All runs
are of commit 85e4185 on 2026-12-25, ``make crossings``.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - x_ss_cold
     - x_ff_hot_low
     - x_ss_passives_low
     - x_ff_passives_high
   * - switch
     - switch resistance (ohm)
     - 19.9
     - 22.5
     - 20.5
     - 17.0
   * - switch
     - C_H and C_L (pF)
     - 9.37, 37.3
     - 9.36, 37.3
     - 8.28, 33.0
     - 10.52, 41.9
   * - linearity
     - X current HD2 and HD3 (%)
     - 0.36, 2.90
     - 1.29, 2.24
     - 0.65, 2.61
     - 0.69, 2.44
   * - linearity
     - OTA HD3 (%)
     - 0.25
     - 0.26
     - 0.29
     - 0.26
   * - detector
     - held amplitude at 200 and 800 kHz against the reference (mV)
     - 97.9, 99.4 (95)
     - 92.0, 100.2 (95)
     - 97.6, 99.4 (100)
     - 94.1, 99.7 (100)
   * - vcm
     - X buffer phase margin (deg)
     - 78.0
     - 79.6
     - 76.5
     - 80.0
   * - headroom
     - worst Vds - Vdsat at rest and at the swing peak (mV)
     - 86.8, -9.8 (xmbb)
     - 95.3, -40.7 (xm4b)
     - 148.7, 42.3
     - 155.9, 17.0

The headroom bench holds the core at ITUNE 32 uA with a 110 mV swing at 800 kHz. At x_ss_cold
the high slice's bias sink (xmbb) and at x_ff_hot_low its p copy (xm4b) and the high OTA pair
(xmo1b, -26 mV) leave saturation at the swing peak. The same bench at the ss_cold and ss_hot
sign-off corners reads -10.5 and -5.5 mV. No row fails with it: at 32 uA the oscillator runs at
1.15 to 1.86 MHz, above range H, and the 32 uA rows (amplitude, start-up, frequency) hold. The
case is listed in the pending file as ``crossing-headroom``.

The detector's reference is VDD/18, so it reads 95 mV at 1.71 V. At x_ff_hot_low the held
amplitude at 200 kHz is 3.1 % under it, from the bottom hold's droop at 85 C.

Amplitude loop and oscillator
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure (osc, extracted)
     - x_ss_cold
     - x_ff_hot_low
     - x_ss_passives_low
     - x_ff_passives_high
   * - V1 amplitude (mV)
     - 95.0
     - 93.4
     - 100.3
     - 99.6
   * - V1 lead (deg)
     - 89.8
     - 89.6
     - 90.4
     - 89.8
   * - cycles90
     - 38.1
     - 65.4
     - 26.3
     - 65.9
   * - overshoot
     - 1.000
     - 1.001
     - 1.009
     - 1.000
   * - cycles_settle
     - 38.1
     - 65.4
     - 26.3
     - 65.9
   * - buffer sink margin (mV)
     - 88.7
     - 37.6
     - 115.6
     - 85.9
   * - supply current (uA)
     - 199.7
     - 278.6
     - 212.5
     - 274.2
   * - loop phase margin (deg, agc)
     - 71.4
     - 86.2
     - 63.2
     - 80.4
   * - loop crossover (kHz, agc)
     - 21.3
     - 15.7
     - 25.5
     - 21.2

The start now rises from about 0.7 of the final amplitude and does not overshoot at any
crossing. At x_ff_hot_low the buffer sink kept only 37.6 mV above Vdsat at V1's trough, under
the 50 mV of the buffer_room row that the sign-off corners meet. The sink was then doubled in
width at the same current, which keeps 55.0 mV there (``signoff sim
signoff/crossings/crossings.toml osc --corner x_ff_hot_low`` on the extracted core, ITUNE 8 uA,
range H, after the change) and 78.4 mV at ss_hot, the tightest sign-off corner. The loop margin holds 63 degrees or more at every crossing.
