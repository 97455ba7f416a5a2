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

The figures below come from the CI run on a clean clone of commit 7ce9733 on 2026-12-25
(`bash .ci/run`, `signoff run signoff/piazza_sine.toml`), which ended SIGNOFF OPEN with only
model_freq open. That run simulates the drawn core and capacitor bank from their extraction and
the other blocks (bias, references, amplitude loop, buffers) from their schematics, at the five
corners of the limits (tt; ss at 1.71 V, 0 and 85 C; ff at 1.89 V, 0 and 85 C), with three fixed
mismatch seeds on the rows that sample. A sampled row is judged on its seeds. The schematic
column comes from `signoff sim` of every bench with `--schematic` on commit ce0dfaf, with the
quad runs at tt and ss_cold from commit 85e4185 (64 points a cycle), at the same corners and
seeds.

| Row | Limit | Schematic, worst (where) | Extracted, least to greatest | Extracted, worst (where) | Status |
|---|---|---|---|---|---|
| function_tt | at least 80 and at most 100 deg | 89.57 (tt) | 90.1 to 90.1 | 90.1 (tt) | met |
| function | at least 80 and at most 100 deg | 89.17 (ss cold) | 89.65 to 90.59 | 90.59 (ff cold) | met |
| range_l_low | at most 50 kHz | 47.15 (ff cold, 0.5 uA L) | 27.32 to 44.71 | 44.71 (ff cold, 0.5 uA L) | met |
| range_l_high | at least 200 kHz | 322.7 (ss hot, 32 uA L) | 308 to 448.1 | 308 (ss hot, 32 uA L) | met |
| range_h_low | at most 200 kHz | 184.9 (ff cold, 0.5 uA H) | 102.5 to 165.4 | 165.4 (ff cold, 0.5 uA H) | met |
| range_h_high | at least 800 kHz | 1265 (ss hot, 32 uA H) | 1154 to 1647 | 1154 (ss hot, 32 uA H) | met |
| phase | at most 2 deg | 0.985 (tt, sample 2) | 0.3685 to 1.395 | 1.395 (tt, sample 2) | met |
| ratio | at least 0.8 and at most 1.25 | 0.947 (tt) | 0.9297 to 1.053 | 0.9297 (ff cold) | met |
| amplitude | at least 80 and at most 120 mV | 105.5 (ff cold) | 94.84 to 105.4 | 105.4 (ff cold) | met |
| thd | at most 1.5 % | 0.717 (ff cold) | 0.5708 to 0.6484 | 0.6484 (ff hot) | met |
| thd_stretch | at most 0.5 % | 0.717 (ff cold) | 0.5708 to 0.6484 | 0.6484 (ff hot) | missed (stretch) |
| startup | at most 100 cycles | 90.51 (ff cold, sample 3) | 6.614 to 63.21 | 63.21 (ff hot, sample 1) | met |
| loop_pm | at least 45 deg | 72.2 (ss hot, sample 3) | 67.04 to 80.14 | 67.04 (ss hot, sample 2) | met |
| vcm_pm | at least 60 deg | 77.49 (ff cold) | 74.7 to 77.02 | 74.7 (ff cold) | met |
| supply | at most 750 uA | 334.6 (tt, 32 uA H) | 334.5 to 334.5 | 334.5 (tt, 32 uA H) | met |
| model_freq | at most 5 % |  | | | pending, no figure |
| noise_stretch | at most -110 dBc/Hz |  | | | not measured (stretch) |
| overshoot | at most 1.3 | 1.003 (ss cold, sample 3) | 1 to 1.21 | 1.21 (ss hot, sample 3) | met |
| settle | at most 100 cycles | 90.51 (ff cold, sample 3) | 19.28 to 63.21 | 63.21 (ff hot, sample 1) | met |
| buffer_room | at least 50 mV | 61.28 (ss hot) | 60.89 to 132 | 60.89 (ss hot) | met |
| amplitude_l_low | at least 80 and at most 120 mV | 87.34 (ss hot, 0.5 uA L) | 87.76 to 101.7 | 87.76 (ss hot, 0.5 uA L) | met |
| amplitude_h_high | at least 80 and at most 120 mV | 112.6 (ff hot, 32 uA H) | 98.64 to 112.4 | 112.4 (ff hot, 32 uA H) | met |
| startup_l_low | at most 100 cycles | 85.13 (ss cold, 0.5 uA L) | 53.94 to 78 | 78 (ss cold, 0.5 uA L) | met |
| startup_h_high | at most 100 cycles | 79.04 (ss cold, 32 uA H) | 27.69 to 66.84 | 66.84 (ss cold, 32 uA H) | met |
| overshoot_l_low | at most 1.3 | 1.004 (ss hot, 0.5 uA L) | 1 to 1.003 | 1.003 (ss hot, 0.5 uA L) | met |
| overshoot_h_high | at most 1.3 | 1.001 (ss cold, 32 uA H) | 1 to 1 | 1 (ss cold, 32 uA H) | met |
| settle_l_low | at most 100 cycles | 85.13 (ss cold, 0.5 uA L) | 53.94 to 78 | 78 (ss cold, 0.5 uA L) | met |
| settle_h_high | at most 100 cycles | 79.04 (ss cold, 32 uA H) | 27.69 to 66.84 | 66.84 (ss cold, 32 uA H) | met |
| loop_pm_l_low | at least 45 deg | 89.71 (ff hot, 0.5 uA L) | 82.19 to 95.22 | 82.19 (ff hot, 0.5 uA L) | met |
| loop_pm_h_high | at least 45 deg | 50.71 (ff cold, 32 uA H) | 47.47 to 91.77 | 47.47 (ff cold, 32 uA H) | met |
| recover | at most 100 cycles | 50.26 (ss hot) | 34.27 to 46.02 | 46.02 (ss hot) | met |
| quad_thd | at most 1.5 % | 1.082 (ff hot) | 0.3461 to 1.111 | 1.111 (ff hot) | met |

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

The plot is written by `make osc` (tt, ITUNE 8 uA, range H, with the core and the bank from
their extraction) and copied to `doc/osc_tt.png`. The power-up hold keeps V1 and V2 at their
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

The CI run on a clean clone takes close to the budget of 30 minutes on 8 cores, and over it in
the last two runs, which is on the pending list. Commit 2fbc177 took 1626 s (27 minutes), commit
6d76c85 with the same benches 1891 s, and commit 7ce9733, whose rangeswitch, tune and thd runs
are shorter, 1949 s, because the same runs took 20 to 55 % more CPU time in the later runs. The
start-up benches run 200 cycles of the expected frequency at 50 points a cycle (the tune bench
400 below 1 uA and 250 above), the trim search runs 100-cycle steps and a 250-cycle final run at
64 points a cycle, and the agc bench starts its tones after 150 cycles in range H. CPU time per
bench, estimated from the file times of each run folder of the run of commit 7ce9733:

| Bench | Runs | CPU min in all | CPU min a run |
|---|---|---|---|
| agc | 25 | 58.9 | 2.35 |
| osc | 30 | 30.1 | 1.00 |
| quad | 20 | 72.1 | 3.61 |
| rangeswitch | 5 | 15.5 | 3.10 |
| thd | 5 | 16.2 | 3.24 |
| tune | 20 | 36.9 | 1.85 |
| vcm | 5 | 0.2 | 0.04 |
| total | 110 | 230 | |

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
| `tests/` | pytest tests of the extractors, the trim search and the model on synthetic records; `tests/faults/` holds the planted faults |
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
