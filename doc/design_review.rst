Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan, and were asked to break it with concrete cases. A second review of the plan added the
cases C1 to C4. The first cut was then reviewed as built, which gave F1 to F10. The table keeps
each finding, the fix carried by the design, and the run that covers it with its result so far.

The F rows quote the CI run on a clean clone of commit 2fbc177 on 2026-12-25, which simulates
the core and the bank from their extraction at the five corners with three seeds where a row
samples, and ``signoff sim --schematic`` of every bench of commit ce0dfaf for the schematic. The
R and C rows quote the schematic at the typical corner unless they say otherwise.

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
     - Block bench ``headroom`` (ITUNE 32 uA, 110 mV swing), run by ``make blocks`` and ``make crossings``. With the resized high slice the worst device keeps 177 mV above Vdsat at rest and 39 mV with the swing at tt, and dips 10 mV into triode at the swing peak at ss_cold (xmbb) and 41 mV at ff, 1.71 V, 85 C (xm4b). Listed in the pending file.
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
     - loop_pm row (agc bench, tone injection at the loop's cut): 67.0 to 80.1 degrees over the corners and seeds at ITUNE 8 uA in range H, 82.2 to 95.2 at 0.5 uA in range L and 47.5 to 91.8 at 32 uA in range H, on the extraction.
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
     - CPU time per bench in the README. The CI runs took 27 (commit 2fbc177) to 32.5 minutes (commit 7ce9733) on 8 cores, over the budget of 30 in the last two; on the pending list.
   * - R11
     - C_H of 16 pF does not fit 0.07 mm2 of MIM array.
     - minor
     - C_H is 8 units of 1.17 pF (9.34 pF), 64 units in an 8 by 8 array with a ring of dummies,
       about 0.068 mm2 at a 26 um pitch.
     - Drawn bank: 270.0 by 297.7 um (0.080 mm2 with the switches and the dummy ring), C_H 10.24 pF extracted at tt, 9.14 to 11.40 pF over the corners (``signoff run`` of the bank).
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
     - ``detector`` bench, amplitude row. On the extraction the amplitude row reads 100.1 mV at tt and 94.8 to 105.4 mV over the corners. Over three seeds the start-up runs settle at 78.1 to 114.8 mV, which is on the pending list.
   * - C4
     - The tuning rows can pass on an oscillation that is dying away.
     - risks range rows
     - The tune bench fails unless V1 is within 80 to 120 mV and its amplitude changes by less
       than 2 % over the measured cycles.
     - Tests of the tune extractor. The tune bench fails unless the amplitude holds. At 0.5 uA in range L it settled to 101.5 mV with a change of 1.1 % over the last 20 cycles after 400 cycles.
   * - F1
     - The start clipped: V2 overshot its final amplitude 3.9 to 6.7 times from the supply ramp.
     - blocks startup intent
     - Power-up hold that ties Z and VREF to X and Y 0.05 V above it, integrator held at its
       preset while the detectors find the peaks, pump and side loads resized.
     - Rows overshoot and settle (osc). Extracted core and bank: overshoot 1.00 to 1.21 and
       settle 19 to 64 cycles at ITUNE 8 uA over the corners and seeds, overshoot at most 1.003 at
       0.5 uA in range L and 1.00 at 32 uA in range H. The integrator hold was cut to 4 us and its
       preset raised 8.5 mV for the extracted balance (see the design failures).
   * - F2
     - The quad trim landed 14 % below to 25 % above 800 kHz.
     - bench fault
     - Secant search on log f against log ITUNE, refused outside 1 %.
     - quad and thd print f_err_pct, -0.58 to +0.97 % over the 25 trims of the extracted run.
   * - F3
     - Crossing phase dominated by HD2 and HD3 of V1 at the top of range H.
     - blocks phase
     - Both phase measures printed, the row takes the larger. High conveyor slice in moderate
       inversion with its p side 8 times the n side in W/L.
     - phase row, 0.37 to 1.40 deg on the extraction over the corners and seeds; quad_thd 0.34 to
       1.11 %.
   * - F4
     - The amplitude was refused at the ends of the tuning range.
     - blocks range rows
     - Pump of regular pfets, idle monitors scaled with the range, the tune bench started from a
       supply ramp.
     - Range rows: V1 88.7 to 112.4 mV and steady at all four points and five corners on the
       extraction. In the CI run of commit 0fe22f0 a 250-cycle tune record at 0.5 uA in range H
       at ss_cold ended with V1 still rising, so the tune bench runs 400 cycles again.
   * - F5
     - Benches named the kit by an absolute path, stray logs at the root.
     - hygiene
     - Every bench runs through ``signoff sim``, which supplies models and temperature.
       ``make blocks`` runs the block benches at tt and ss_cold.
     - ``make osc`` and ``make blocks`` on the CI machine.
   * - F6
     - ITUNE and IREF fed through 10 Mohm.
     - risk, range rows
     - 1 Gohm and 1 pF in every bench.
     - Range rows rerun.
   * - F7
     - trim.py took THD and phase from an unsettled record.
     - risk, thd and phase
     - The trim refuses unless V1 holds 80 to 120 mV and is steady, and its last run is 250
       cycles of the measured frequency. A short run whose cycles cannot be counted is run again
       at full length.
     - Tests of the trim search (``tests/test_trim.py``).
   * - F8
     - The floating plates stepped Y and Z at the first change to range L.
     - risk, RANGE while running
     - The range L integrator capacitor is joined to side2 during the power-up hold, so the
       change no longer steps CTRLO. The plates themselves still float.
     - Row recover (rangeswitch bench): 34.6 to 47.6 cycles over the five corners on the
       extraction.
   * - F9
     - V1's trough left the buffer sink near the edge of saturation.
     - risk, thd and amplitude
     - V1 minimum and the sink's Vds - Vdsat printed by the osc bench.
     - Row buffer_room: 60.9 mV at ss_hot, the least over the five corners on the extraction.
   * - F10
     - The Z copy lags about 1.6 deg at 800 kHz, more after extraction.
     - risk, phase after extraction
     - Copy nets kept short in the layout (34 fF on copy_n, 30 fF on copy_p). A smaller copy was
       tried twice and dropped, because it moved the phase by less than 0.4 deg and left the high
       slice in triode at 32 uA.
     - phase row on the extraction, worst 1.40 deg (tt, sample 2).
