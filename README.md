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

The datasheet (`doc/datasheet.md`) is the reference for the macro: its electrical
characteristics give every row with its least, typical and greatest figure, its limit and its
source, and its plots show frequency, THD, phase error, supply current, start-up and spectrum
against the model. The table below gives the worst figure of each row from the CI run on a clean
clone of commit 2e8e0d6 on 2026-12-26 (`bash .ci/run`, `signoff run signoff/piazza_sine.toml`),
which simulates the drawn core and capacitor bank from their extraction and the other blocks
(bias, references, amplitude loop, buffers) from their schematics, at the five corners of the
limits with three fixed mismatch seeds on the rows that sample. Every row of the specification
and every own row is met there, and SIGNOFF PASS is its verdict for all three configurations. The
exception is the start-up row, which the sign-off runs at ITUNE 8 uA only, although the row names
no ITUNE. At the bottom of range H it is missed: from a supply ramp V1 reaches 90 % of its final
amplitude after 166 cycles at ITUNE 0.5 uA at ss_cold (osc grid of `make datasheet` on commit
dc5ba96), and the miss is on the pending list.
Of the stretch rows, thd_stretch and noise_stretch are missed and quad_thd is met. vcm_pm is read
on the X buffer's schematic. The last sweep of every bench on
the schematic (commit ce0dfaf, in the history of this file) came before the output buffer's
wider sink and the amplitude loop's offset and range L changes, and was not repeated.

| Row | Limit | Worst, extracted (where) | Status |
|---|---|---|---|
| function_tt | 80 to 100 deg | 90.11 (tt) | met |
| function | 80 to 100 deg | 90.6 (ff cold) | met |
| range_l_low | at most 50 kHz | 44.62 (ff cold) | met |
| range_l_high | at least 200 kHz | 307.6 (ss hot) | met |
| range_h_low | at most 200 kHz | 165.1 (ff cold) | met |
| range_h_high | at least 800 kHz | 1152 (ss hot) | met |
| phase | at most 2 deg | 1.211 (tt sample 3) | met |
| ratio | 0.8 to 1.25 | 0.9304 (ff cold) | met |
| amplitude | 80 to 120 mV | 106.5 (ff cold) | met |
| thd | at most 1.5 % | 0.6798 (ff hot) | met |
| thd_stretch | at most 0.5 % | 0.6798 (ff hot) | missed (stretch) |
| startup | at most 100 cycles | 74.26 (ff hot sample 3) | met at ITUNE 8 uA, missed at the bottom of range H (pending) |
| loop_pm | at least 45 deg | 67.95 (tt sample 2) | met |
| vcm_pm | at least 60 deg | 74.7 (ff cold) | met |
| supply | at most 750 uA | 334.9 (tt) | met |
| model_freq | at most 5 % | 1.229 (ff cold) | met |
| noise_stretch | at most -110 dBc/Hz | -83.4 (ff hot) | missed (stretch) |
| loop_pm_l_low | at least 45 deg | 86.19 (ff hot) | met |
| loop_pm_h_high | at least 45 deg | 48.5 (ff cold) | met |
| recover | at most 100 cycles | 51.34 (tt) | met |
| overshoot | at most 1.3 | 1.003 (ss cold sample 3) | met |
| settle | at most 100 cycles | 74.26 (ff hot sample 3) | met |
| buffer_room | at least 50 mV | 76.69 (ss hot) | met |
| amplitude_l_low | 80 to 120 mV | 87.65 (ss hot) | met |
| amplitude_h_high | 80 to 120 mV | 116.8 (ff hot) | met |
| startup_l_low | at most 100 cycles | 89.36 (ss cold) | met |
| startup_h_high | at most 100 cycles | 76.17 (ss cold) | met |
| overshoot_l_low | at most 1.3 | 1.007 (ss hot) | met |
| overshoot_l_top | at most 1.3 | 1.066 (ff cold) | met |
| overshoot_h_high | at most 1.3 | 1.002 (ff cold) | met |
| settle_l_low | at most 100 cycles | 89.36 (ss cold) | met |
| settle_h_high | at most 100 cycles | 76.17 (ss cold) | met |
| quad_thd | at most 1.5 % | 1.13 (ff hot) | met (stretch) |

Both drawn cells pass DRC (KLayout deck and Magic), LVS and extraction in their own
configurations, with their rows met at the five corners: gm times Rx of the core at ITUNE 8 uA
0.994 (ff_hot) to 1.163 (ss_cold) against 0.64 to 1.5625, and C_H of the bank 9.14 (ff) to
11.40 pF (ss) against 8 to 12 pF (CI runs of commits 2fbc177 and 7ce9733).

cycles90 is counted from rest, where the supply ramp begins, so a start that finishes inside the
5 us ramp still reads as a positive count. The tune bench refuses a frequency unless V1 holds 80
to 120 mV and its amplitude changes by less than 2 % over the measured cycles.

### Drawn core

![The drawn CCCTA core (left) and capacitor bank (right)](doc/core_layout.png)

`layout/core.py` draws the CCCTA core (140.5 by 137.6 um, 19,324 um2) and the capacitor bank
(270.0 by 297.7 um, 80,384 um2) from Magic's device cells into `build/gds/`, and
`layout/picture.py` renders the picture. The bank's 64 MIM units form an 8 by 8 common-centroid
array inside a ring of dummies, with C1 in the outer columns and C2 in the middle, so Y and Z
couple by 11 fF. The conveyor nfets whose bodies sit on Y and X have their own p-wells in deep
n-well. The OTA pairs are split ABBA with dummies, and the Z copy mirrors are interdigitated
beside the X pocket, which keeps copy_n at 34 fF and copy_p at 30 fF.

![V1 and V2 from a supply ramp at the typical corner](doc/osc_tt.png)

The plot was written by `make osc` on commit 85e4185 (tt, ITUNE 8 uA, range H, with the core and
the bank from their extraction), before the amplitude loop's offset and range L changes, and
copied to `doc/osc_tt.png`. The power-up hold keeps V1 and V2 at their
preset levels for about 20 us. The oscillation then starts at about 0.7 of its final amplitude,
and the amplitude loop brings V1 to 90 % of its final 100.1 mV 40 cycles after the start of the
supply ramp, with no overshoot (1.00). `make osc` does not fail on a missed row, because that is
the sign-off's verdict, but it fails if the record is missing or broken.

### Block benches

From `make blocks` on commit 85e4185 (the committed decks through `signoff sim`, schematic, tt
and ss_cold). The ss_cold detector reference is VDD/18 at 1.71 V, 95 mV.

| Bench | What it holds | tt | ss_cold |
|---|---|---|---|
| headroom | worst Vds - Vdsat at ITUNE 32 uA, at rest and at the 110 mV swing peak (13 low-slice devices off by design) | 172 mV, 32 mV | 86 mV, -10.5 mV (xmbb) |
| linearity | X current HD2 and HD3, OTA HD3, ITUNE 0.9 uA, 100 mV at 200 kHz | 0.05 %, 2.55 %, 0.28 % | 0.36 %, 2.90 %, 0.25 % |
| detector | held amplitude of a 100 mV sine at 200 kHz, 800 kHz, 50 kHz in range L | 96.2, 99.6, 103.1 mV | 98.3, 99.4, 102.7 mV |
| switch | switch resistance, C_H and C_L, phase at 200 kHz in range L | 18.9 ohm, 9.37 pF, 37.3 pF, 0.029 deg | 19.9 ohm, 10.53 pF, 41.9 pF, 0.034 deg |

### Run time

CI is over its budget of 30 minutes on 8 cores and 180 CPU minutes, which is on the pending list.
The CI run on a clean clone of commit f9c0694 with an empty HOME, timed by bash's `time`, took
34.8 minutes of wall time and 229.8 CPU minutes (227.8 user, 2.0 sys). The rows of the whole macro
took 1636 s of it and its two planted faults 329 s. Job minutes of each bench (the time from a
run's deck to its last output, summed over the runs of the CI run of commit 2e8e0d6, which took
2797 s):

| Bench | Runs | Job minutes | Per run |
|---|---|---|---|
| agc | 25 | 85.8 | 3.4 |
| model | 5 | 15.6 | 3.1 |
| osc | 35 | 52.9 | 1.5 |
| quad | 20 | 68.8 | 3.4 |
| rangeswitch | 5 | 26.6 | 5.3 |
| thd | 5 | 24.0 | 4.8 |
| tune | 20 | 37.3 | 1.9 |
| vcm | 5 | 0.3 | 0.1 |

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
crossings recorded in `doc/crossings.rst`. `make sweep` runs the model's block benches at the
five corners and the model over the whole ITUNE range of both bands (33 points a range), and
`make datasheet` adds an osc grid at three corners and writes the datasheet's plots. None of
these is part of CI. The model needs numpy and scipy, which `make deps` installs.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `piazza_sine.spice` |
| `benches/` | the signoff benches (`osc`, `tune`, `agc`, `vcm`, `rangeswitch` decks, the `trim.py` search behind `quad` and `thd`, and the model's command `model.py`) |
| `benches/model/` | the model's block benches: core two-port, swing, bank, bias, amplitude loop, transfer curves, noise, and the short oscillator runs it compares with |
| `benches/blocks/` | block benches of the design review (`headroom`, `linearity`, `detector`, `switch`); `headroom.sp` is generated by `headroom.py` |
| `benches/cccta.sp`, `benches/capbank.sp` | block benches of the two drawn cells (gm times Rx, C_H and C_L) |
| `model/` | the Python model: frequency, quadrature, amplitude-loop settling, noise estimate, long spectra, the parameter file and the sweep |
| `layout/` | the klayout.db script that draws `cccta` and `capbank` from Magic's device cells, the script of the layout picture and the area estimate |
| `sine/` | the extractors (frequency, phase, amplitude, cycles90, overshoot, settling, range changes, THD, loop gain), the deck runner, the plots and the datasheet's plot and table script |
| `tests/` | pytest tests of the extractors, the trim search and the model on synthetic records; `tests/cases/` holds the planted faults |
| `signoff/` | the locked limits, the configuration of the whole macro, the analog configurations of the two drawn cells and the pending list; `signoff/crossings/` adds the crossing corners for `make crossings` |
| `doc/` | datasheet, design review, design failures, crossings, and the figures |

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
  settle, Z and VREF are tied to X and Y sits 0.05 V above it, and the loop's integrator is then
  held for about 4 us at a preset 8.5 mV above VDD/2, near the balance of the extracted core, so
  the start is caught by the loop and not by clipping. The agc block has the ports Y, Z, X and
  VREF for this.
- The high conveyor slice runs in moderate inversion with its p side 8 times the n side in W/L
  and its bias raised to half the overflow, which cut HD2 of V1 near 800 kHz from 2.4 to 0.6 %.
