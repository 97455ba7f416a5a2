# piazza-sine datasheet

piazza-sine is a quadrature sine oscillator hard macro for the SKY130 process (sky130A, 1.8 V
devices). It gives two buffered sine waves, V1 and V2, with V1 leading V2 by 90 degrees, for the
I/Q excitation and demodulation of a lock-in impedance sensor. A tuning current ITUNE sets the
frequency and the RANGE pin selects one of two bands:

| Band | RANGE | Frequency | ITUNE |
|---|---|---|---|
| L | low | 50 to 200 kHz | 0.5 to 32 uA |
| H | high | 200 to 800 kHz | 0.5 to 32 uA |

The oscillator is one current-controlled conveyor transconductance amplifier (CCCTA) that closes
a loop of two integrators on grounded MIM capacitors. Its frequency follows
w0 = sqrt(gm / (Rx C1 C2)), where Rx is the conveyor's X resistance and gm the transconductance
of its OTA, both set by ITUNE. An amplitude loop holds V1 at VDD/18 (100 mV peak at 1.8 V), so
the amplitude is set by the loop and never by clipping.

## Block diagram

```
  ITUNE  IREF                        RANGE
    |     |                            |
 +--+-----+--+  IA, IAGC   +-------+   |   +---------------+
 | bias      |------------>| CCCTA |<--+-->| capacitor bank|
 | mirror    |--+          | core  |       | C1 on Y       |
 +-----------+  | IBA      +-------+       | C2 on Z       |
       |        v           Y |  ^ IBT/IBL +---------------+
       |   +----------+       |  |
       |   | amplitude|<------+--+------- V1 (peak detector)
       |   | loop     |       |
       |   +----------+   +---+----+   +--------+
       +----------------->| buffer |   | buffer |
          IBUF1, IBUF2    +---+----+   +---+----+
                              |            |
                              V1           V2
```

The X terminal is held near 0.79 V by a reference buffer (the vcm block), which also supplies
the OTA's quiet reference VREF.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |
| ITUNE | current input | tuning current, 0.5 to 32 uA, sunk by the macro, pin voltage rising with ITUNE |
| IREF | current input | bias reference, 10 uA, sunk by the macro |
| RANGE | digital input | high selects band H, low selects band L |
| V1 | analog output | in-phase output, 100 mV peak, drives 5 pF |
| V2 | analog output | quadrature output, lags V1 by 90 degrees, drives 5 pF |

ITUNE and IREF must come from high-impedance sources. The testbenches feed them through
1 Gohm and 1 pF. Both must be present as the supply rises. A start with ITUNE arriving after the
supply misses the start-up row. No testbench records the ITUNE pin voltage, so the compliance that
a source or DAC needs at the top of the tuning range is not given here.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.8 | 1.89 | V |
| Temperature | 0 | 27 | 85 | C |
| ITUNE | 0.5 | | 32 | uA |
| IREF | | 10 | | uA |
| Load on V1 and V2 | | | 5 | pF |
| Supply ramp, 0 to 1.71 V, with ITUNE and IREF rising with it | | | 5 | us |

## Electrical characteristics

Every row of the specification and every own row, from the CI run on a clean clone of commit
2e8e0d6 (`bash .ci/run`, `signoff run signoff/piazza_sine.toml`), at the five corners of the
limits: tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.71 V, 0 and 85 C, MIM and poly high) and
ff_cold and ff_hot (ff, 1.89 V, 0 and 85 C, MIM and poly low). Min and Max run over the corners and,
where the row samples, over three fixed mismatch seeds; Typ is the tt run.

| Row | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| function_tt | ITUNE 8 uA, range H, tt only | 90.11 | 90.11 | 90.11 | 80 to 100 deg | extracted |
| function | ITUNE 8 uA, range H | 89.66 | 90.11 | 90.6 | 80 to 100 deg | extracted |
| range_l_low | ITUNE 0.5 uA, range L | 27.33 | 35.28 | 44.62 | at most 50 kHz | extracted |
| range_l_high | ITUNE 32 uA, range L | 307.6 | 380.1 | 446.6 | at least 200 kHz | extracted |
| range_h_low | ITUNE 0.5 uA, range H | 102.5 | 131.5 | 165.1 | at most 200 kHz | extracted |
| range_h_high | ITUNE 32 uA, range H | 1152 | 1415 | 1644 | at least 800 kHz | extracted |
| phase | 800 kHz, range H, 3 seeds | 0.08161 | 1.115 | 1.211 | at most 2 deg | extracted |
| ratio | 800 kHz, range H | 0.9304 | 0.9489 | 1.053 | 0.8 to 1.25 | extracted |
| amplitude | ITUNE 8 uA, range H | 95.33 | 101.4 | 106.5 | 80 to 120 mV | extracted |
| thd | 200 kHz, range H | 0.586 | 0.586 | 0.6798 | at most 1.5 % | extracted |
| thd_stretch | 200 kHz, range H, stretch | 0.586 | 0.586 | 0.6798 | at most 0.5 % | extracted |
| startup | ITUNE 8 uA, range H, 3 seeds | 24.23 | 54.47 | 74.26 | at most 100 cycles | extracted |
| loop_pm | ITUNE 8 uA, range H, 3 seeds | 67.95 | 68.52 | 83.08 | at least 45 deg | extracted |
| vcm_pm |  | 74.7 | 75.96 | 77.02 | at least 60 deg | schematic |
| supply | ITUNE 32 uA, range H, tt only | 334.9 | 334.9 | 334.9 | at most 750 uA | extracted |
| model_freq |  | 0.7784 | 0.9574 | 1.229 | at most 5 % | model against extracted |
| noise_stretch | stretch | -90.15 | -86.15 | -83.4 | at most -110 dBc/Hz | model against extracted |
| loop_pm_l_low | ITUNE 0.5 uA, range L | 86.19 | 94.39 | 97.28 | at least 45 deg | extracted |
| loop_pm_h_high | ITUNE 32 uA, range H | 48.5 | 61.84 | 95.49 | at least 45 deg | extracted |
| recover | ITUNE 8 uA, range H | 35.51 | 51.34 | 51.34 | at most 100 cycles | extracted |
| overshoot | ITUNE 8 uA, range H, 3 seeds | 1 | 1 | 1.003 | at most 1.3 | extracted |
| settle | ITUNE 8 uA, range H, 3 seeds | 24.23 | 54.47 | 74.26 | at most 100 cycles | extracted |
| buffer_room | ITUNE 8 uA, range H | 76.69 | 116.1 | 144.9 | at least 50 mV | extracted |
| amplitude_l_low | ITUNE 0.5 uA, range L | 87.65 | 96.12 | 103.4 | 80 to 120 mV | extracted |
| amplitude_h_high | ITUNE 32 uA, range H | 100.7 | 107.7 | 116.8 | 80 to 120 mV | extracted |
| startup_l_low | ITUNE 0.5 uA, range L | 63.45 | 81.85 | 89.36 | at most 100 cycles | extracted |
| startup_h_high | ITUNE 32 uA, range H | 28.68 | 49.7 | 76.17 | at most 100 cycles | extracted |
| overshoot_l_low | ITUNE 0.5 uA, range L | 1 | 1.002 | 1.007 | at most 1.3 | extracted |
| overshoot_l_top | ITUNE 32 uA, range L | 1.013 | 1.06 | 1.066 | at most 1.3 | extracted |
| overshoot_h_high | ITUNE 32 uA, range H | 1 | 1 | 1.002 | at most 1.3 | extracted |
| settle_l_low | ITUNE 0.5 uA, range L | 63.45 | 81.85 | 89.36 | at most 100 cycles | extracted |
| settle_h_high | ITUNE 32 uA, range H | 28.68 | 49.7 | 76.17 | at most 100 cycles | extracted |
| quad_thd | 800 kHz, range H, stretch | 0.3493 | 0.8052 | 1.13 | at most 1.5 % | extracted |

The sign-off simulates the drawn CCCTA core and capacitor bank from their extracted netlists and
the bias mirror, references, amplitude loop and buffers from their schematics ("extracted" in the
Source column). vcm_pm is read on the X buffer alone. The model rows compare the Python model,
fed from block benches at the same corner, with the whole macro. Rows marked stretch are goals
beyond the specification and gate nothing. A row with seeds holds at every one of three fixed
mismatch seeds at each corner, and its typical figure is the median of the three at tt.

## Typical performance

The curves below come from two runs on commit dc5ba96: an osc grid of `make datasheet` (the
whole macro from a supply ramp, 400 cycles at 64 points a cycle, drawn core and bank from their
extraction, at tt, ss_cold and ff_hot, ITUNE 0.5, 2, 8 and 32 uA in both ranges), drawn as
points, and the model's sweep of `make sweep` (33 points a range), drawn as lines.

![Frequency against ITUNE](frequency.png)

![THD of V1 against frequency](thd.png)

The model's THD leaves out the output buffer's own distortion, which is why the transistor points
at the ss and ff corners lie above it in range L.

![Phase error against frequency](phase.png)

The phase points are the signed error of the fundamentals. The phase row takes the larger of
that and the crossing-based error, which moves with HD2.

![Start-up envelope](startup.png)

![Spectrum of V1](spectrum.png)

![The drawn CCCTA core and capacitor bank](core_layout.png)

## Output level and swing

V1 and V2 are source followers from Y and Z, so both outputs sit about 0.5 V below the core's
0.79 V level. Over the osc grid:

| Corner | V1 DC level | V2 DC level | V1 lowest point | V1 highest point |
|---|---|---|---|---|
| ss_cold | 0.256 to 0.260 V | 0.264 to 0.268 V | 0.155 V | 0.357 V |
| tt | 0.283 to 0.286 V | 0.291 to 0.300 V | 0.176 V | 0.391 V |
| ff_hot | 0.302 to 0.311 V | 0.317 to 0.333 V | 0.192 V | 0.426 V |

The amplitude loop holds V1 at VDD/18 (95 mV at 1.71 V, 100 mV at 1.8 V, 105 mV at 1.89 V). The
detector's error lifts it to 101 to 117 mV at ITUNE 32 uA in range H, above the band. V2 follows
V1 in the ratio 1/k1 (V1/V2 0.89 to 1.15 over the grid). A load must be capacitive, 5 pF at most,
because each follower carries only 25 uA of sink current.

## Supply current

At the lowest ITUNE the macro draws 167 to 178 uA, most of it set by IREF (the two buffers, the
X reference and the detectors). The core and the amplitude loop add a share that follows ITUNE:

| ITUNE | ss_cold | tt | ff_hot |
|---|---|---|---|
| 0.5 uA | 167 uA | 172 uA | 178 uA |
| 2 uA | 182 uA | 199 uA | 207 uA |
| 8 uA | 200 uA | 241 uA | 308 uA |
| 32 uA | 332 uA | 335 uA | 369 uA |

RANGE does not change it by more than 0.5 uA. The curve is in the plot below.

![Supply current against ITUNE](supply.png)

## Choosing ITUNE

Across a band the frequency follows ITUNE to the power 0.55 on average (0.25 to 0.85 locally),
so the 4:1 band takes an 11:1 to 13:1 span of ITUNE, and process and temperature move the ITUNE
for a given frequency by up to 2.6 times. The model's sweep gives the
ITUNE at the band edges, each corner at its own supply and temperature:

| Corner | Range L, 50 kHz | Range L, 200 kHz | Range H, 200 kHz | Range H, 800 kHz |
|---|---|---|---|---|
| ss_cold (1.71 V, 0 C) | 1.13 uA | 14.9 uA | 1.27 uA | 16.2 uA |
| ss_hot (1.71 V, 85 C) | 1.34 uA | 18.3 uA | 1.5 uA | 19.8 uA |
| tt (1.8 V, 27 C) | 0.883 uA | 9.82 uA | 1.0 uA | 11.4 uA |
| ff_cold (1.89 V, 0 C) | 0.595 uA | 6.95 uA | 0.683 uA | 7.76 uA |
| ff_hot (1.89 V, 85 C) | 0.694 uA | 9.41 uA | 0.807 uA | 10.4 uA |

ITUNE is therefore meant to be trimmed on the chip, for instance by a current DAC in a frequency
loop, and not set open loop. Without mismatch every corner keeps margin inside 0.5 to 32 uA: range
H reaches 102 to 165 kHz at 0.5 uA and 1.15 to 1.65 MHz at 32 uA, range L 27 to 45 kHz and 308 to
447 kHz. Mismatch also moves the frequency at a fixed ITUNE. Three samples at ff_cold in the quad
trim moved it by up to 6 %, which is what those samples read and not a bound, and with mismatch the
bottom of range L at ff_cold has been seen above 50 kHz at 0.5 uA. The model is within 1.3 % of
the transistors at every corner (model bench), so its sweep can stand in for a trim table.

## Power-up

At power-up a hold ties Y, Z and VREF to X (Y 50 mV above it) until a timer has run for about 6 us
on the smaller of IDET/64 and IAGC/16, so the hold outlasts a 5 us supply ramp and the settling of
the ITUNE pin. The amplitude loop's integrator is then held for about 4 us at ITUNE 8 uA at a preset
8.5 mV above VDD/2, close to its balance, while the peak detectors find the first swing. The
oscillation starts at about 0.5 to 0.7 of its final amplitude, and the loop brings V1 to its final
value without clipping. The hold is timed and not released by the supply, so the start-up figures
hold only for a supply that rises within 5 us. From a 100 us or 1 ms ramp the start clips, and V1
stays above its specified amplitude for hundreds of cycles. Counted from the start of a 5 us supply
ramp, V1 reaches 90 % of its final amplitude (cycles90) after:

| ITUNE, range | ss_cold | tt | ff_hot |
|---|---|---|---|
| 0.5 uA, L | 92 | 83 | 64 |
| 2 uA, L | 51 | 50 | 41 |
| 8 uA, L | 24 | 31 | 30 |
| 32 uA, L | 28 | 23 | 22 |
| 0.5 uA, H | 166 | 107 | 25 |
| 2 uA, H | 80 | 105 | 41 |
| 8 uA, H | 47 | 44 | 74 |
| 32 uA, H | 77 | 50 | 29 |

The start is slow at the bottom of range H, because the loop's integral zero falls with ITUNE and
the integrator starts several millivolts off its balance there. The overshoot of the envelope
stays at 1.07 or less, except at ITUNE 0.5 uA in range H at ff_hot (1.24).

## RANGE changes

RANGE may change while the oscillator runs. The capacitor bank switches three further units of C_H
onto Y and Z in range L, and the amplitude loop switches its integrator, hold and timer capacitors
with it. V1 is back within 10 % of its final amplitude 36 to 51 cycles after a change from H to L or
from L to H at ITUNE 8 uA, made 150 cycles into the previous range (rangeswitch bench), and takes
longer after a longer stay. In the first cycles after a change from H to L, V1 swings to several
times its final amplitude. A switched plate that opens at a positive peak of Y floats down to about
-0.2 V at the troughs, where its switch leaks 44 to 50 nS at 85 C for a millisecond or more after a
change to range H. The rangeswitch bench includes one such change.

## Area

| Block | Width | Height | Area | Basis |
|---|---|---|---|---|
| CCCTA core (drawn) | 140.5 um | 137.6 um | 19,324 um2 | drawn cell |
| capacitor bank (drawn) | 270.0 um | 297.7 um | 80,384 um2 | drawn cell |
| bias mirror | | | about 43,000 um2 | estimate |
| references (vcm) | | | about 16,000 um2 | estimate |
| amplitude loop | | | about 51,000 um2 | estimate |
| two buffers | | | about 3,300 um2 | estimate |
| macro | | | about 0.21 mm2 | drawn cells and estimates |

The estimates scale each undrawn block's gate area by the packing of the drawn core (13.7 times
its gate area), its MIM area by that of the bank (2.18 times) and its poly resistors by a pitch of
five widths (`layout/area.py`). The bias mirror's long 4/8 units under 32/1 cascodes dominate its
figure, which a drawn mirror could cut.

## Model

The Python model in `model/` reaches what the sign-off cannot simulate: the whole ITUNE range of
both bands, long spectra, the amplitude loop's settling over the tuning range and a noise
estimate. It takes every parameter from block benches at the same corner (the core's two-port
between Y and Z with the real X buffer and the buffers as loads, Rx and gm at swings up to
180 mV, the bank in both ranges, the bias ratios, the opened amplitude loop, the core's transfer
curves and the noise currents into Y and Z), with the drawn cells from their extraction.

| Effect | Model | Agreement with the transistors |
|---|---|---|
| frequency | roots of the full characteristic equation of the two-node loop with the terminal parasitics, bank and switches, Rx and gm at the run's swing | within 0.78 to 1.23 % of the whole macro at ITUNE 0.5 and 32 uA in range H and 8 uA in range L, worst over the five corners (model bench) |
| quadrature and amplitude error | V1/V2 = -Yz/y21, k1 = w0 Rx C2 with the losses at Z | phase error at 800 kHz 0.35 to 1.34 deg over the five corners, against 0.32 to 1.01 deg between the fundamentals of the quad trim, and V1/V2 0.920 to 1.047 against 0.930 to 1.053 (model bench and quad bench, nominal) |
| amplitude-loop settling | envelope equation with the detector, droop, integrator, clamps, preset and holds | cycles90 within 20 % at 18 of 24 points of the osc grid, worst 45 against 30 cycles (ff_hot, 8 uA, range L) |
| long spectra | the two-state equation with the conveyor's and OTA's transfer curves, 400 cycles | THD 0.49 to 1.11 % in band, against 0.35 to 1.09 % from the osc grid, with the buffer's own distortion left out |
| noise | noise currents into Y and Z from `.noise` on the opened loop, turned into phase noise by the two-integrator relation | an estimate only: ngspice has no periodic noise analysis |

The noise estimate at a 10 kHz offset is -83.4 to -90.2 dBc/Hz at ITUNE 8 uA in range H over the five
corners, short of the stretch goal of -110 dBc/Hz. The white noise currents into Y (about
6 pA/sqrt(Hz)) dominate it, and flicker noise, which moves the bias currents and so w0, is left
out, so the true figure is worse. The sweep and the settling comparison are recorded in
`doc/model.rst`.

## Limitations

The open items of the sign-off's pending list, as they stand:

- The start is slow at the bottom of range H. From a supply ramp V1 reaches 90 % of its final
  amplitude after 107 cycles at ITUNE 0.5 uA and 105 cycles at 2 uA at tt, and 166 cycles at
  0.5 uA at ss_cold (osc grid). The integrator starts several millivolts off its balance there,
  and the error decays through the loop's integral zero, which falls with ITUNE. Three changes
  were tried and none is in the circuit (design failures, slow start at the bottom of range H).
  The start-up row of the specification is missed there. It is met at ITUNE 8 uA.
- At ITUNE 32 uA, which runs above range H, and the low supply, devices of the conveyor's high
  slice leave saturation at the peak of a 110 mV swing, by up to 41 mV at ff, 1.71 V, 85 C and
  10 mV at ss_cold (headroom bench). The oscillator keeps its amplitude and a THD under 1 % there.
- The stretch goals are not met: THD at 200 kHz in range H reads 0.59 to 0.68 % against 0.5 %, and
  the noise estimate reads -83.4 to -90.2 dBc/Hz against -110 dBc/Hz.
- At ITUNE 0.5 uA in range H at ff_hot the start overshoots by 1.24 (osc grid), inside the 1.3
  that the start-up rows allow elsewhere but not covered by a row.
