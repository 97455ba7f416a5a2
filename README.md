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

## Results

Every figure below comes from the schematic (transistor netlists with junction areas and
estimated wire loads), from one run of `signoff run signoff/piazza_sine.toml` on 2026-12-25 over
the five corners of the limits (tt; ss at 1.71 V, 0 and 85 C; ff at 1.89 V, 0 and 85 C), except
the vcm_pm figures, which come from the CI run on a clean clone after a fix to how that bench
reads its margin (every other figure was the same in both runs). No layout is drawn yet and
the model is not built, so no figure comes from an extracted layout or from the model.

| Row | Limit | tt | Over the corners run | Source | Status |
|---|---|---|---|---|---|
| function_tt (V1 lead, ITUNE 8 uA, range H) | 80 to 100 deg | 88.6 | tt only | schematic, osc | met |
| function | 80 to 100 deg | 88.6 | 87.0 to 89.8 | schematic, osc | met |
| range_l_low (f at 0.5 uA, range L) | at most 50 kHz | 36.1 | 28.2 to 45.8 | schematic, tune | pending: amplitude not settled at ss, 68.8 mV at ff_hot |
| range_l_high (f at 32 uA, range L) | at least 200 kHz | 416.7 | 332 to 507 | schematic, tune | pending: amplitude 124 to 131 mV at ff |
| range_h_low (f at 0.5 uA, range H) | at most 200 kHz | 136.9 | 107 to 173 | schematic, tune | pending: amplitude not settled at ss, 67.7 mV at ff_hot |
| range_h_high (f at 32 uA, range H) | at least 800 kHz | 1578.9 | 1270.6 to 1883.5 | schematic, tune | met |
| phase (error at 800 kHz, 3 seeds a corner) | at most 2 deg | 1.68 | 0.18 to 2.67, 6 of 15 above | schematic, quad | pending |
| ratio (V1/V2 at 800 kHz) | 0.8 to 1.25 | 1.00 | 0.99 to 1.12 | schematic, quad | met |
| amplitude (V1, ITUNE 8 uA) | 80 to 120 mV | 99.8 | 94.6 to 105.0 | schematic, osc | met |
| thd (V1 at 200 kHz, range H) | at most 1.5 % | 0.73 | 0.42 to 1.27 | schematic, thd | met |
| thd_stretch | at most 0.5 % | 0.73 | 0.42 to 1.27 | schematic, thd | missed (stretch) |
| startup (cycles90, 3 seeds a corner) | at most 100 cycles | 3.9 to 4.0 | 2.3 to 4.4 | schematic, osc | met |
| loop_pm (amplitude loop, 3 seeds a corner) | at least 45 deg | 64 to 67 | 60.0 to 82.2 | schematic, agc | met |
| vcm_pm (X buffer) | at least 60 deg | 77.0 | 76.1 to 78.1 | schematic, vcm | met |
| supply (ITUNE 32 uA, range H) | at most 750 uA | 329.3 | tt only | schematic, osc | met |
| model_freq | at most 5 % | | | model not built | pending |
| noise_stretch | at most -110 dBc/Hz | | | model not built | not measured (stretch) |

cycles90 is counted from rest, where the supply ramp begins, so a start that finishes inside the
5 us ramp still reads as a positive count. The tune bench refuses a frequency unless V1 holds 80
to 120 mV and its amplitude changes by less than 2 % over the measured cycles, so the range rows
above are pending on the amplitude, not on the frequency.

![V1 and V2 from a supply ramp at the typical corner](doc/osc_tt.png)

The plot is written by `make osc` (schematic, tt, ITUNE 8 uA, range H) and copied to
`doc/osc_tt.png`. At full IBT the start-up overshoots until the outputs clip for about 80 us
before the amplitude loop pulls V1 down to 100 mV. The start-up row is met, but the amplitude is
set by clipping during that time, which the loop's start-up boost and ceiling should still cut.

### Block benches at the typical corner

| Bench | Finding | Figures |
|---|---|---|
| headroom | settled operating point at ITUNE 32 uA, 110 mV swing | worst Vds - Vdsat 230 mV at rest, 94 mV with the swing, 13 low-slice devices off by design |
| linearity | conveyor and OTA at full swing, ITUNE 0.9 uA, 200 kHz | X current HD3 2.2 %, HD2 1.7 %; Z current HD3 1.7 %; OTA HD3 0.10 % |
| detector | held amplitude against a 100 mV sine | 96.3 mV at 200 kHz, 99.6 mV at 800 kHz, 103.1 mV at 50 kHz in range L, 103.9 mV on DC |
| switch | bank switch and capacitance | 18.9 ohm, C_H 9.65 pF, C_L 37.4 pF, 0.03 deg at 200 kHz in range L |

### Run time

`bash .ci/run` on a clean clone with an empty HOME took 12 min 26 s of wall time and 93
CPU-minutes on 8 cores, of which the spec check took 707 s. CPU time per bench, estimated from
the file times of each run folder in that run, against the plan's budget of about 140
CPU-minutes for the whole configuration:

| Bench | Runs | CPU min in all | CPU min a run |
|---|---|---|---|
| osc | 21 | 15.7 | 0.75 |
| tune | 20 | 20.1 | 1.00 |
| quad | 20 | 24.5 | 1.23 |
| thd | 5 | 12.2 | 2.44 |
| agc | 15 | 12.2 | 0.82 |
| vcm | 5 | under 1 | under 0.1 |
| total | 86 | about 85 | |

## Running it

The project needs ngspice 45, the sky130A PDK under `PDK_ROOT`, Python 3 with pip, GNU make and
`signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make osc` | main job: the whole oscillator at the typical corner from a supply ramp, ITUNE 8 uA, range H. It runs through `signoff sim`, prints the figures and writes `build/osc.png` with V1 and V2 |
| `make test` | the tests: pytest on the extractors, then `signoff run` on each configuration in `signoff/` |

`bash .ci/run` installs the Python packages, checks the tools, prints the pending list and runs
`make test`. `make blocks` runs the block benches of the design review at tt and ss_cold through `signoff sim`.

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

## Changes from the plan

- The damping is a loss pair equal to the amplitude pair instead of a 1/16 copy of the conveyor
  current. The amplitude loop steers IBA between the two pairs, so the balance sits near an even
  split at every ITUNE and corner, and at full IBT the whole pair current is negative conductance.
- The conveyor is two slices with a knee (see the design failures), and IB is no longer a bias
  output, because the OTA tails follow the slice currents.
- X and VREF sit near 0.79 V, where the conveyor stack has the most room.
- IDET is 3/5 of IREF, so the detectors keep their loop gain at 1.6 MHz.
- The capacitor bank has no break-before-make stage, because every switch is a single nfet to
  VSS and nothing else drives its plate.
- The output buffers carry 25 uA each and put V1 near 0.29 V.
