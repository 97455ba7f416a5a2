# piazza-sine

piazza-sine is a two-range quadrature sine oscillator hard macro on SKY130 (sky130A). It drives
the I/Q excitation and demodulation of a lock-in impedance-sensor chip. V1 and V2 are buffered
quadrature outputs, V1 leading V2 by 90 degrees, each able to drive 5 pF. Range L covers 50 to
200 kHz and range H 200 to 800 kHz, both tuned by a current ITUNE of 0.5 to 32 uA. The macro runs
from 1.71 to 1.89 V and from 0 to 85 C.

The core is a single current-controlled conveyor transconductance amplifier (CCCTA): a CMOS
translinear second-generation current conveyor whose Rx falls with its bias, feeding a
dual-output OTA linearised without resistors. It closes a two-integrator loop on grounded MIM
capacitors, so the frequency follows w0 = sqrt(gm / (Rx C1 C2)) and V1/V2 = sqrt(gm Rx). An
amplitude loop holds V1 at VDD/18 (100 mV peak at 1.8 V) by steering current between an
amplitude pair (negative conductance on Y) and an equal loss pair.

```
              ITUNE    IREF
                |        |
            +---+--------+----+
            |   bias mirror   |--- ia, iba, iagc ------------------+
            +-----------------+--- ivcm, idet, ibuf1, ibuf2 --+    |
                                                              |    |
   +------------+   x, vref   +----------------------------+  |    |
   | references |------------>|           CCCTA            |<-+----+
   | (vcm)      |             |  conveyor Y -> X -> Z      |       |
   +------------+             |  OTA Z -> O- into Y        |       |
                              |  amplitude and loss pairs  |       |
                              +----------------------------+       |
                                 |y        |z        ^ ibt, ibl    |
                      +----------+---------+--+      |             |
   RANGE ------------>| capacitor bank C1, C2 |  +----+---------+   |
                      +-----------------------+  | amplitude    |<--+
                         |y          |z          | loop (agc)   |
                     +---+----+  +---+----+      +--------------+
                     | buffer |  | buffer |            ^
                     +---+----+  +---+----+            |
                         |           |                 |
                         V1 ---------+-----------------+
                                     V2
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| ITUNE | current in | tuning current, 0.5 to 32 uA, sunk by the macro |
| IREF | current in | bias reference, 10 uA, sunk by the macro |
| RANGE | digital in | 1 selects range H (200 to 800 kHz), 0 selects range L (50 to 200 kHz) |
| V1, V2 | analog out | buffered quadrature outputs, 5 pF each, V1 leads V2 |

RESULTS_TABLE

## Running it

The project needs ngspice 45, the sky130A PDK under `PDK_ROOT`, Python 3 with pip, GNU make and
`signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make osc` | main job: the whole oscillator at the typical corner from a supply ramp, ITUNE 8 uA, range H. It prints the figures and writes `build/osc/osc.png` with V1 and V2 |
| `make test` | the tests: pytest on the extractors, then `signoff run` on each configuration in `signoff/` |

`bash .ci/run` installs the Python packages, checks the tools, prints the pending list and runs
`make test`. `make blocks` runs the block benches of the design review at the typical corner.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `piazza_sine.spice` |
| `benches/` | the signoff benches (`osc`, `tune`, `agc`, `vcm` decks and the `trim.py` search behind `quad` and `thd`) |
| `benches/blocks/` | block benches of the design review (`headroom`, `linearity`, `detector`, `switch`) |
| `sine/` | the extractors (frequency, phase, amplitude, cycles90, THD, loop gain) and the plot |
| `tests/` | pytest tests of the extractors on synthetic records |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, design failures and the datasheet figures |
