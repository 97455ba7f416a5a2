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

The plot is written by `make osc` (tt, ITUNE 8 uA, range H, with the core and the bank from
their extraction) and copied to `doc/osc_tt.png`. The power-up hold keeps V1 and V2 at their
preset levels for about 20 us, after which the oscillation starts near its final amplitude. On
the extraction V2 overshoots its final amplitude 1.41 times, over the 1.3 of the overshoot row,
which is on the pending list. `make osc` does not fail on a missed row, because that is the
sign-off's verdict, but it fails if the record is missing or broken.

### Block benches

From `make blocks` on commit ffa3db9 (the committed decks through `signoff sim`, schematic, tt
and ss_cold). The ss_cold detector reference is VDD/18 at 1.71 V, 95 mV.

| Bench | What it holds | tt | ss_cold |
|---|---|---|---|
| headroom | worst Vds - Vdsat at ITUNE 32 uA, at rest and at the 110 mV swing peak (13 low-slice devices off by design) | 172 mV, 32 mV | 86 mV, -10.5 mV (xmbb) |
| linearity | X current HD2 and HD3, OTA HD3, ITUNE 0.9 uA, 100 mV at 200 kHz | 0.05 %, 2.55 %, 0.28 % | 0.36 %, 2.90 %, 0.25 % |
| detector | held amplitude of a 100 mV sine at 200 kHz, 800 kHz, 50 kHz in range L | 96.2, 99.6, 103.1 mV | 98.3, 99.4, 102.7 mV |
| switch | switch resistance, C_H and C_L, phase at 200 kHz in range L | 18.9 ohm, 9.37 pF, 37.3 pF, 0.029 deg | 19.9 ohm, 10.53 pF, 41.9 pF, 0.034 deg |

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
`make test`, which draws the two cells (`make gds`, KLayout's Python module and Magic) before
`signoff run`. `make blocks` runs the block benches of the design review at tt and ss_cold
through `signoff sim`, and `make crossings` runs each block's shortest bench at the four
crossings recorded in `doc/crossings.rst`. Neither is part of CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `piazza_sine.spice` |
| `benches/` | the signoff benches (`osc`, `tune`, `agc`, `vcm` decks and the `trim.py` search behind `quad` and `thd`) |
| `benches/blocks/` | block benches of the design review (`headroom`, `linearity`, `detector`, `switch`); `headroom.sp` is generated by `headroom.py` |
| `benches/cccta.sp`, `benches/capbank.sp` | block benches of the two drawn cells (gm times Rx, C_H and C_L) |
| `layout/` | the klayout.db script that draws `cccta` and `capbank` from Magic's device cells, and the script of the layout picture |
| `sine/` | the extractors (frequency, phase, amplitude, cycles90, overshoot, settling, range changes, THD, loop gain) and the plot |
| `tests/` | pytest tests of the extractors and the trim search on synthetic records; `tests/faults/` holds the planted faults |
| `signoff/` | the locked limits, the configuration of the whole macro, the analog configurations of the two drawn cells and the pending list; `signoff/crossings/` adds the crossing corners for `make crossings` |
| `doc/` | design review, design failures, crossings, and the figures |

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
- The amplitude loop starts from a power-up hold. While the supply and the reference currents
  settle, Z and VREF are tied to X and Y sits 0.09 V above it, and the loop's integrator is then
  held at its VDD/2 preset while the detectors find the peaks, so the start is caught by the loop
  and not by clipping. The agc block has the ports Y, Z, X and VREF for this.
- The high conveyor slice runs in moderate inversion with its p side 8 times the n side in W/L
  and its bias raised to half the overflow, which cut HD2 of V1 near 800 kHz from 2.4 to 0.6 %.
