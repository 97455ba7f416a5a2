Model records
=============

The model's sweep and its settling against the transistors, from runs outside CI. The model
itself is described in the datasheet; its agreement in frequency is judged at every corner by the
model bench in CI.

Sweep
-----

``make sweep`` on commit dc5ba96 (block benches at the five corners through ``signoff sim``,
drawn core and bank from their extraction, then ``python3 -m model.sweep``, 33 points a range).
Every figure is from the model, over the ITUNE points whose frequency lies inside the band. The
phase error is the point farthest from 90 degrees (lead of V1 over V2 less 90), V1/V2 its span,
and THD, cycles90, cycles_settle, overshoot and noise the worst point. THD comes from the
two-state equation at one point in eight and the last one, interpolated in log ITUNE, and leaves
out the output buffer's own distortion. The noise figure is an estimate from .noise on the opened
loop, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - ITUNE at band edges (uA)
     - Phase error (deg)
     - V1/V2
     - THD (%)
     - cycles90
     - cycles_settle
     - Overshoot
     - Noise estimate (dBc/Hz at 10 kHz)
   * - ff_cold
     - H
     - 0.683 and 7.76
     - 0.599
     - 0.904 to 0.951
     - 0.776
     - 87.1
     - 87.5
     - 1
     - -84.16
   * - ff_cold
     - L
     - 0.595 and 6.95
     - -1.46
     - 0.905 to 0.954
     - 0.848
     - 75
     - 75.5
     - 1.025
     - -91.69
   * - ff_hot
     - H
     - 0.807 and 10.4
     - 0.758
     - 0.888 to 0.964
     - 0.836
     - 76.4
     - 76.5
     - 1.046
     - -83.62
   * - ff_hot
     - L
     - 0.694 and 9.41
     - -1.45
     - 0.888 to 0.967
     - 0.772
     - 53.2
     - 53.5
     - 1.015
     - -91.67
   * - ss_cold
     - H
     - 1.27 and 16.2
     - 1.33
     - 0.903 to 1.02
     - 1.11
     - 94
     - 94.5
     - 1
     - -87.78
   * - ss_cold
     - L
     - 1.13 and 14.9
     - -0.901
     - 0.906 to 1.03
     - 1.09
     - 66.1
     - 66.5
     - 1.029
     - -96.01
   * - ss_hot
     - H
     - 1.5 and 19.8
     - 1.32
     - 0.935 to 1.04
     - 0.525
     - 98.7
     - 99.5
     - 1.065
     - -86.49
   * - ss_hot
     - L
     - 1.34 and 18.3
     - -1.16
     - 0.939 to 1.03
     - 0.491
     - 69.9
     - 70.5
     - 1.044
     - -95.55
   * - tt
     - H
     - 1 and 11.4
     - 1.33
     - 0.915 to 0.971
     - 0.582
     - 94.7
     - 95.5
     - 1
     - -85.5
   * - tt
     - L
     - 0.883 and 9.82
     - -1.28
     - 0.92 to 0.972
     - 0.555
     - 65.9
     - 66.5
     - 1.034
     - -93.13

Settling against the transistors
--------------------------------

``python3 -m model.compare_settling`` on the parameter files of that sweep and the osc grid of
``make datasheet`` on commit dc5ba96 (the whole macro from a supply ramp, 400 cycles at 64 points a
cycle). cycles90 and cycles_settle are counted from the start of the supply ramp, V1 is the
settled amplitude, and the envelope figure is the rms difference of the two envelopes, each over
its final value. The model's cycles90 lies within 20 % of the transistors' at 18 of the 24 points.
It is slow at the bottom of range L at ss_cold (126 against 92 cycles), where the idle monitors'
faster droop, which the model leaves out, helps the transistors (design failures, settling in
range L at low ITUNE), and in range L at ff_hot, 8 uA (45 against 30), which was not traced.

tt
~~

.. list-table::
   :header-rows: 1

   * - ITUNE
     - range
     - cycles90 model
     - cycles90 transistor
     - settle model
     - settle transistor
     - overshoot model
     - overshoot transistor
     - V1 model mV
     - V1 transistor mV
     - envelope rms
   * - 0.5 uA
     - L
     - 97.1
     - 83.4
     - 97.5
     - 83.4
     - 1.000
     - 1.000
     - 95.9
     - 96.7
     - 0.110
   * - 0.5 uA
     - H
     - 85.4
     - 107.3
     - 85.5
     - 107.3
     - 1.000
     - 1.001
     - 95.7
     - 96.7
     - 0.049
   * - 2 uA
     - L
     - 61.7
     - 49.9
     - 62.5
     - 49.9
     - 1.011
     - 1.000
     - 98.0
     - 98.6
     - 0.089
   * - 2 uA
     - H
     - 94.4
     - 104.8
     - 94.5
     - 104.8
     - 1.000
     - 1.000
     - 98.4
     - 98.8
     - 0.043
   * - 8 uA
     - L
     - 33.7
     - 30.8
     - 34.5
     - 30.8
     - 1.031
     - 1.006
     - 99.7
     - 100.4
     - 0.036
   * - 8 uA
     - H
     - 39.2
     - 43.5
     - 39.5
     - 43.5
     - 1.000
     - 1.000
     - 100.9
     - 101.4
     - 0.035
   * - 32 uA
     - L
     - 24.0
     - 22.9
     - 24.5
     - 22.9
     - 1.077
     - 1.058
     - 102.5
     - 103.2
     - 0.020
   * - 32 uA
     - H
     - 39.6
     - 49.8
     - 40.5
     - 49.8
     - 1.000
     - 1.000
     - 108.1
     - 107.6
     - 0.058

ss_cold
~~~~~~~

.. list-table::
   :header-rows: 1

   * - ITUNE
     - range
     - cycles90 model
     - cycles90 transistor
     - settle model
     - settle transistor
     - overshoot model
     - overshoot transistor
     - V1 model mV
     - V1 transistor mV
     - envelope rms
   * - 0.5 uA
     - L
     - 125.7
     - 91.8
     - 126.5
     - 91.8
     - 1.000
     - 1.000
     - 89.7
     - 92.1
     - 0.215
   * - 0.5 uA
     - H
     - 166.5
     - 165.8
     - 167.5
     - 165.8
     - 1.002
     - 1.004
     - 88.7
     - 89.6
     - 0.076
   * - 2 uA
     - L
     - 57.6
     - 51.3
     - 58.5
     - 51.3
     - 1.013
     - 1.000
     - 92.5
     - 93.8
     - 0.056
   * - 2 uA
     - H
     - 79.5
     - 79.9
     - 80.5
     - 79.9
     - 1.000
     - 1.000
     - 91.7
     - 94.1
     - 0.041
   * - 8 uA
     - L
     - 24.9
     - 24.0
     - 25.5
     - 24.0
     - 1.030
     - 1.010
     - 94.3
     - 95.6
     - 0.018
   * - 8 uA
     - H
     - 39.6
     - 46.7
     - 40.5
     - 46.7
     - 1.000
     - 1.000
     - 96.5
     - 95.7
     - 0.044
   * - 32 uA
     - L
     - 39.0
     - 27.8
     - 39.5
     - 27.8
     - 1.002
     - 1.012
     - 97.4
     - 97.5
     - 0.098
   * - 32 uA
     - H
     - 62.3
     - 77.4
     - 62.5
     - 77.4
     - 1.000
     - 1.000
     - 100.6
     - 101.1
     - 0.081

ff_hot
~~~~~~

.. list-table::
   :header-rows: 1

   * - ITUNE
     - range
     - cycles90 model
     - cycles90 transistor
     - settle model
     - settle transistor
     - overshoot model
     - overshoot transistor
     - V1 model mV
     - V1 transistor mV
     - envelope rms
   * - 0.5 uA
     - L
     - 70.4
     - 63.6
     - 70.5
     - 63.6
     - 1.006
     - 1.000
     - 103.7
     - 103.4
     - 0.072
   * - 0.5 uA
     - H
     - 29.1
     - 24.9
     - 102.5
     - 87.0
     - 1.230
     - 1.244
     - 104.3
     - 105.1
     - 0.052
   * - 2 uA
     - L
     - 48.6
     - 40.9
     - 49.5
     - 40.9
     - 1.015
     - 1.000
     - 103.7
     - 104.1
     - 0.072
   * - 2 uA
     - H
     - 41.8
     - 40.7
     - 42.5
     - 40.7
     - 1.000
     - 1.000
     - 104.4
     - 104.6
     - 0.042
   * - 8 uA
     - L
     - 45.4
     - 30.1
     - 45.5
     - 30.1
     - 1.003
     - 1.002
     - 105.3
     - 105.9
     - 0.129
   * - 8 uA
     - H
     - 77.1
     - 73.5
     - 77.5
     - 73.5
     - 1.000
     - 1.000
     - 107.0
     - 106.6
     - 0.062
   * - 32 uA
     - L
     - 27.2
     - 22.0
     - 27.5
     - 22.0
     - 1.052
     - 1.062
     - 112.5
     - 110.2
     - 0.048
   * - 32 uA
     - H
     - 25.8
     - 28.7
     - 26.5
     - 28.7
     - 1.077
     - 1.000
     - 116.0
     - 116.7
     - 0.041
