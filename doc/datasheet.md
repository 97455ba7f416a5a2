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
| ITUNE | current input | tuning current, 0.5 to 32 uA, sunk by the macro, pin near 0.5 to 0.65 V |
| IREF | current input | bias reference, 10 uA, sunk by the macro |
| RANGE | digital input | high selects band H, low selects band L |
| V1 | analog output | in-phase output, 100 mV peak, drives 5 pF |
| V2 | analog output | quadrature output, lags V1 by 90 degrees, drives 5 pF |

ITUNE and IREF must come from high-impedance sources. The testbenches feed them through
1 Gohm and 1 pF.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.8 | 1.89 | V |
| Temperature | 0 | 27 | 85 | C |
| ITUNE | 0.5 | | 32 | uA |
| IREF | | 10 | | uA |
| Load on V1 and V2 | | | 5 | pF |

## Electrical characteristics

@TABLE_INTRO@

@TABLE@

The sign-off simulates the drawn CCCTA core and capacitor bank from their extracted netlists and
the bias mirror, references, amplitude loop and buffers from their schematics ("extracted" in the
Source column). vcm_pm is read on the X buffer alone. The model rows compare the Python model,
fed from block benches at the same corner, with the whole macro. Rows marked stretch are goals
beyond the specification and gate nothing. A row with seeds holds at every one of three fixed
mismatch seeds at each corner, and its typical figure is the median of the three at tt.

## Typical performance

@PLOTS@

## Output level and swing

@OUTPUT@

## Supply current

@SUPPLY@

## Choosing ITUNE

@ITUNE@

## Power-up

@POWERUP@

## RANGE changes

@RANGE@

## Area

@AREA@

## Model

@MODEL@

## Limitations

@LIMITS@
