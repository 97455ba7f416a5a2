Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan, and were asked to break it with concrete cases. A second review of the plan added the
cases C1 to C4. The table keeps each finding, the fix carried by the design, and the run that
covers it with its result so far. Figures are from the schematic at the typical corner unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - R1
     - pfet_01v8 needs about 1.1 V of Vsg, so a class-AB conveyor stacked from it has no operating
       point at 1.71 V.
     - blocks function
     - Translinear loop, mirror diodes and followers on lvt devices. X and VREF come from a
       replica of the conveyor stack in the references block.
     - Block bench ``headroom`` (ITUNE 32 uA, 110 mV swing). At tt the worst device keeps 230 mV above Vdsat at rest and 94 mV with the swing (13 low-slice devices are off there by design). Not yet run at ss, 1.71 V, 0 C through the committed bench; a scratch run of the same cell there gave 53 mV.
   * - R2
     - The conveyor spans about 53:1 in current between the headroom point and the THD point, so
       sized for headroom it is in weak inversion at the THD point and its HD3 reaches V1.
     - blocks thd
     - THD split rebuilt, OTA linearised by Krummenacher-Joehl degeneration. The conveyor itself
       is not fixed yet (see C1).
     - Block bench ``linearity`` (ITUNE 0.7 uA, 100 mV, 200 kHz). X current HD3 2.2 % and HD2 1.7 %, OTA HD3 0.10 % at ITUNE 0.9 uA (two-slice conveyor).
   * - R3
     - Large-signal 1/Rx is up to 1.4 times its small-signal value, so a model fed small-signal
       Rx runs slow.
     - risks model_freq
     - The model is to take Rx and gm at full swing as well as small signal.
     - model_freq row, pending with the model. The ``linearity`` bench already prints the
       full-swing 1/Rx and gm.
   * - R4
     - A rectifying detector conducts only near the peak while its replica conducts all the
       time, so the held value read low and the loop drove V1 high.
     - blocks amplitude
     - Feedback detectors on both peaks of V1, output buffers with their body on their source.
     - Block bench ``detector``. Held amplitude 96.3 mV at 200 kHz, 99.6 mV at 800 kHz, 103.1 mV at 50 kHz in range L, 103.9 mV on DC, against 100 mV.
   * - R5
     - Keepers tied 3 C_H to the X buffer, which was also the OTA reference.
     - blocks phase
     - No keepers. The X buffer drives X alone and the OTA and the pairs use a separate, filtered
       VREF.
     - vcm_pm row. 77.0 degrees and 43 ohm at 800 kHz at tt with the two-slice conveyor as the load, 76.1 to 78.1 degrees over the five corners.
   * - R6
     - A weak-inversion rectifier's averaged pole and a fixed zero left 9 to 27 degrees of
       margin in the amplitude loop.
     - blocks loop_pm
     - Integrator and its zero biased from IAGC, which follows ITUNE, and capacitors switched
       with RANGE.
     - loop_pm row (agc bench, tone injection at the loop's cut). 64 to 67 degrees over three mismatch seeds at tt, ITUNE 8 uA, range H. Runs at 0.5 and 32 uA and in range L are not built yet.
   * - R7
     - The empty integrator sat outside the steering window at power-up and slewed for up to
       220 cycles.
     - risks startup
     - Integrator clamped to the steering window, resting at full IBT at power-up.
     - startup row. cycles90 of 3.9 to 4.0 at tt including the 5 us supply ramp.
   * - R8
     - The start-up ceiling counted only the damping copy, not the node losses.
     - risks startup
     - The damping is now a loss pair equal to the amplitude pair, so at full IBT the whole pair
       current gives negative conductance.
     - startup row. cycles90 of 3.9 to 4.0 at tt.
   * - R9
     - A pass gate at the 0.8 V signal level has about 540 ohm at ss, 0 C.
     - risks range L rows
     - Switches between the switched plates and VSS, so their gates see the whole supply.
     - Block bench ``switch``: 18.9 ohm at tt, 19.9 ohm at ss 1.71 V 0 C, 0.03 degrees at
       200 kHz in range L.
   * - R10
     - The limits imply more runs than CI can afford at 3 CPU-minutes each.
     - risks CI time
     - Benches start near balance where they can, and their step follows the expected period.
     - CPU time per bench in the README. At tt the worst device keeps 230 mV above Vdsat at rest and 94 mV with the swing (13 low-slice devices are off there by design). Not yet run at ss, 1.71 V, 0 C through the committed bench; a scratch run of the same cell there gave 53 mV.0
   * - R11
     - C_H of 16 pF does not fit 0.07 mm2 of MIM array.
     - minor
     - C_H is 8 units of 1.17 pF (9.34 pF), 64 units in an 8 by 8 array with a ring of dummies,
       about 0.068 mm2 at a 26 um pitch.
     - Area from the drawn cell, pending with the layout.
   * - C1
     - No fixed conveyor sizing meets both the headroom at 32 uA and the THD at 200 kHz.
     - blocks thd
     - Two conveyor slices: a moderate-inversion slice for the low end hands its bias to a
       weak-inversion slice above a knee current, each with its own OTA pair.
     - ``linearity`` and ``headroom`` benches, thd row. Fixed by two conveyor slices with a knee between them: HD3 of the X current 2.2 % at the THD point, 94 mV of headroom at 32 uA at tt, THD of V1 0.73 % at tt.
   * - C2
     - A fixed detector bias cannot suit periods from 1.25 to 20 us, so the hold droop per cycle
       grows with the period.
     - risks amplitude
     - Hold droop biased from IAGC, hold and integration capacitors switched with RANGE.
     - ``detector`` bench at 50, 200 and 800 kHz. The detector reads 96.3 to 103.9 mV from 50 kHz in range L to 800 kHz at tt. Amplitude and start-up runs at 0.5 uA in range L and 32 uA in range H are not yet rows.
   * - C3
     - With no measure of V1's DC level, offsets turn into amplitude error.
     - risks amplitude
     - Both peaks of V1 are held and half their difference is compared with VDD/18 from a
       res_high_po divider.
     - ``detector`` bench, amplitude row. The amplitude row reads 99.8 mV at tt, with 94.5 to 103.6 mV over three mismatch seeds in the start-up runs.
   * - C4
     - The tuning rows can pass on an oscillation that is dying away.
     - risks range rows
     - The tune bench fails unless V1 is within 80 to 120 mV and its amplitude changes by less
       than 2 % over the measured cycles.
     - Tests of the tune extractor. The tune bench fails unless the amplitude holds. At 0.5 uA in range L it settled to 101.5 mV with a change of 1.1 % over the last 20 cycles after 400 cycles.
