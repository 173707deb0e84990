Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read
only the specification, the plan and the locked limits and worked concrete
cases through it. A second reading of the plan added row 12, the review of the
first cut and of the amended plan added rows 13 to 21, and one of its minor
points, on the model's fault, added row 22. The review of the built
specification and of the background mode added rows 23 to 27, and the design
of the tracking loop added row 28. The table
keeps each finding, its severity, what was done about it, and the run or
test that covers it. Figures quoted here come from the run named in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The bench that reports the calibrated offset was named differently from
       the locked figure, so the offset row had no figure at any corner.
     - serious
     - The bench is ``calibration`` and prints ``offset_after_mv`` and
       ``offset_before_mv``, the locked names.
     - ``signoff run signoff/artia.toml``, rows offset_after and
       calibration_done
   * - 2
     - Zt = 2 Rf T/(1+T): a loop gain of 7 puts Zt over 67 dBOhm at ss_hot,
       and 3 puts it under 63 dBOhm at ff_cold, because Rf alone moves
       +1.4 dB and -1.5 dB over the corners.
     - serious
     - The first cut held the loop gain between 3.5 and 6. The re-sized core
       raises it above 12 at every corner instead, so that T/(1+T) barely
       moves, and sets Rf from the simulated extremes (rows 14 and 17).
     - ``tia_loop`` prints ``t0``, ``tia_ac`` prints ``zt_dbohm``, at the
       four corners
   * - 3
     - The headroom budget used long-channel thresholds, leaving the CS pair
       and the followers without saturation margin at ss_cold.
     - serious
     - Every sink is a degenerated mirror unit sized for low vdsat, R1 drops
       0.47 V at tt, and the CS pair and followers are wide. ``tia_op``
       prints vds - vdsat of every amplifier, bias and DAC source device, and
       the project row ``saturation_margin`` holds the smallest to 50 mV at
       every corner.
     - ``tia_op`` in ``signoff/artia_schematic.toml``, row saturation_margin
   * - 4
     - Rf Cf and the loop crossover drift apart over corners, which costs 6 to
       10 degrees at ss_cold.
     - serious
     - Cf was chosen by sweeping it at tt and ss_cold. ``tia_loop_cf``
       repeats the loop with Cf at 0.8, 1 and 1.25 times its value and
       prints the smallest margin as ``pm_cf_spread_deg``, which the project
       row ``pm_cf_spread`` holds above 57 degrees.
     - ``tia_loop_cf`` at the four corners in ``signoff/artia_schematic.toml``
       and at the crossings (``make crossings``), ``core_loop`` on the
       extracted core
   * - 5
     - After a dark trim the zero level sits on a 0 V threshold, so the error
       count would depend on the sign of the residual offset.
     - serious
     - The link testbench drives 0 to 50 uA and slices at the mean of its
       PRBS7 waveform. The datasheet states that the next stage slices at the
       middle of the eye.
     - ``link`` at every corner, and ``tests/test_link_eye.py`` with the
       waveform moved 10 mV each way
   * - 6
     - R1 mismatch dominates the offset. At 0.69 um width the DAC range would
       cover under 3 sigma.
     - serious
     - R1 and R2 are 2 um wide. The calibration testbench prints the final
       code of every sample, so a sample at full scale shows, and the model
       counts the samples of its 1000 that end at full scale.
     - ``calibration`` at every corner and sample, ``final_code``, and
       ``model`` at every corner, ``full_scale_samples``
   * - 7
     - The DAC was left out of the amplifier testbenches, and DAC ports named
       outp/outn invited a wiring slip.
     - minor
     - The DAC ports are ``injp`` and ``injn``, and every amplifier testbench
       holds the whole analog circuit with the code set by the testbench.
     - ``tia_noise`` at full scale, ``tia_psrr`` at zero and full scale
   * - 8
     - In-phase loop probes measure a common-mode loop that never crosses
       unity, and one probe alone reads the wrong loop.
     - minor
     - Tian probes driven in antiphase give ``pm_deg``, and one in-phase run
       gives ``cm_loop_peak_db``.
     - ``tia_loop``
   * - 9
     - At full scale the DAC's n-well capacitance to vdd sits on one input
       only, which converts supply ripple into a differential signal.
     - minor
     - The unselected path of every bit carries an equal dummy, and vbp and
       vbpc are decoupled to vdd.
     - ``tia_psrr`` at full scale of each sign, 30 samples
   * - 10
     - vbp settles in about 0.45 us at ss_cold, so a reset released at the end
       of the supply ramp trims with a weak DAC.
     - minor
     - Reset is released 0.5 us after the supply ramp in every testbench, and
       the calibration testbench prints ``vbp_settle_us``, the time from the
       end of the ramp until vbp stays within 5 mV. Its decoupling to vdd was
       cut to 0.2 pF, and in ``signoff run signoff/artia.toml`` the worst
       sample settled in 0.52 us, against 0.70 us until the first DAC trial.
     - ``calibration``
   * - 11
     - A cascoded input sink can take half of the noise power, and noise
       referred to one input reads twice the current.
     - minor
     - Noise is referred to the photodiode source between inp and inn, the
       input sinks are degenerated, and ``tia_noise`` runs with the DAC at
       full scale.
     - ``tia_noise`` at ss_hot, and ``tests/test_model.py``, where a
       1 kOhm resistor across 1 pF must integrate to kT/C
   * - 12
     - The rows for transimpedance, bandwidth, phase margin and noise are
       specified on the extracted core, but the only configuration is of kind
       models and judges them on the schematic, so layout capacitance could
       lower the phase margin unseen.
     - serious
     - tia_core is drawn by ``layout/tia_core.py``. ``signoff/artia.toml``
       gives it its layout, so every testbench there runs on the extracted
       core, and ``signoff/tia_core.toml`` judges its drawing and its loop.
     - ``signoff run signoff/artia.toml`` and ``signoff/tia_core.toml``
   * - 13
     - With the first cut, leaving Cf out still left about 60 degrees of
       margin, because the stage-1 drain was a dominant pole and the input
       pole sat far above the crossover.
     - serious
     - The common-gate stage now runs at 40 uA a side into 11.8 kOhm, so
       its input resistance is near 1.5 kOhm, and 0.48 pF on each input puts
       the input pole below the crossover. Cf cancels it. The margin without
       Cf is 28.2 degrees at tt, against 64.6 with it, in ``.ci/run`` at
       commit de9fb60.
     - ``tia_loop_cf``, row pm_without_cf
   * - 14
     - The transimpedance window was nearly used up (63.02 dBOhm at ff,
       105 C, 1.71 V, res low), because T/(1+T) spread 0.8 dB on top of the
       resistor corners.
     - serious
     - The loop gain on the extracted core is 14.6 at tt and 12.7 to 20.1
       over the corners in ``.ci/run`` at commit de9fb60, so T/(1+T) spreads
       about 0.25 dB. Rf was set so that the highest and lowest simulated
       transimpedance sit equally inside the limits.
     - ``tia_ac`` at the four corners and at the crossings
   * - 15
     - The input sinks kept only 20 mV of saturation margin at 105 C with res
       low, because vbc came from a resistor drop that followed the resistor
       corner.
     - minor
     - vbc is a narrow diode over a copy of the sink degeneration, so it
       tracks both the resistor and the device corner. Its width balances
       the sink and the input cascode at ss_hot.
     - ``tia_op`` at the four corners and the crossings
   * - 16
     - The crossing runs were recorded nowhere, and CI stopped when
       verilator was missing.
     - minor
     - ``make crossings`` runs its own configurations under crossings/, and
       doc/crossings.rst keeps the figures. ``.ci/run`` installs make,
       verilator and iverilog with apt-get where they are missing.
     - ``make crossings``, ``.ci/run``
   * - 17
     - Centring Zt at tt alone does not close the window, because the
       highest and lowest values come from different corners.
     - serious
     - Rf was set from the simulated extremes (ff_cold and ss_hot), not from
       tt.
     - ``tia_ac`` at the corners and crossings
   * - 18
     - A loop gain of 8 to 15 taken through a wider CS pair lowers the
       crossover and the bandwidth.
     - serious
     - The gain comes from stage 1 (11.8 kOhm at 40 uA). The CS pair stays
       at W 70, and its gate-drain capacitance splits the stage-1 and
       stage-2 poles. A cascode on the pair was simulated and removed that
       splitting, which cost 20 degrees.
     - ``tia_loop`` prints ``t0``, ``tia_ac`` prints ``bw_mhz``
   * - 19
     - Raising the loop gain alone leaves the phantom zero idle.
     - serious
     - The poles were placed from the simulated loop: stage-1 pole near
       110 MHz, input pole near 300 to 400 MHz without Cf, crossover
       742 MHz with Cf, CS drain pole near 4 GHz and the follower above
       2 GHz. See doc/design_notes.rst.
     - ``tia_loop_cf``, row pm_without_cf
   * - 20
     - Benches that read device parameters or alter Cf by name are void on
       the extracted core, whose devices are renumbered.
     - serious
     - ``tia_ac`` and ``tia_loop`` reach the core through ports and named
       nets only. ``tia_op`` and ``tia_loop_cf`` run in
       ``signoff/artia_schematic.toml`` on the schematic.
     - ``signoff run signoff/artia.toml`` on the extracted core
   * - 21
     - A circuit patch to the drawn core reaches no simulation.
     - serious
     - The core fault patches ``layout/tia_core.py`` (both Rf strips drawn
       2.4 um long) and is built with ``make layout``. The two circuit
       faults are in the DAC and the comparator, which stay schematic.
     - faults check of ``signoff run signoff/artia.toml``
   * - 22
     - A fault aimed at the model bench would rerun its four 45 s corners
       for every fault run.
     - minor
     - The comparator fault (its input pair drawn unequal) is caught by the
       short ``comparator_offset`` testbench, and its effect on the model's
       offset after calibration is recorded in doc/faults.rst.
     - faults check of ``signoff run signoff/artia.toml``, row
       comparator_offset
   * - 23
     - The trim buys nothing. The amplifier's output offset has a sigma of
       2.0 mV and the comparator's trip one of 1.5 to 1.8 mV, and the search
       drives the output to that trip, so 40 calibration runs gave 3.74 mV
       worst before and 3.85 mV after.
     - serious
     - The comparator has a chopper, and with track high a refinement walks
       the code with chop high until the inverted decision flips, then holds
       the midpoint of the two thresholds.
     - ``comparator_chop`` (residual, 30 samples, four corners),
       ``calibration`` row calibration_fine (10 samples, four corners), the
       model's ``refine_worst_mv``
   * - 24
     - A comparator that decides on the outputs in traffic finds the median of
       its samples, not the eye's centre, and settles up to 18 mV off with the
       clock on the data grid.
     - serious
     - In track mode the comparator reads the outputs through a res_high_po
       and MIM filter of 0.9 us at tt (1.16 us at ss_hot), whose mean is the
       centre within the swing over 254, and the loop waits 48 cycles between
       code steps.
     - ``track`` rows track_centre, track_eye, track_errors at four corners;
       the model's ``track_centre_worst_mv`` and ``track_acquire_us``
   * - 25
     - The DAC drives one input, so the 25 uA mean of a 0 to 50 uA stream
       takes about 45 of its 63 codes, and a dark current and the offset can
       reach the end of the range.
     - serious
     - The code clamps at plus and minus 63 and never wraps. The model prints
       the range used per sample with 2 uA of dark current and counts the
       samples that reach the clamp.
     - logic bench clamp cases, the model's ``range_codes_worst`` and
       ``clamp_samples``
   * - 26
     - With the clock and the data on one grid, every kick, chop toggle and
       code step falls on a bit boundary, which the mid-bit eye cannot see.
     - serious
     - The tracking bench's clock period is 50.125 ns, so these events walk
       through every phase of the bit, and its eye is taken over every bit at
       the chosen phase, sliced at 0 V.
     - ``track`` at four corners, and at tt with a 34 uA one level so that
       the code crosses 31/32 (rows track_carry_eye, track_carry_errors)
   * - 27
     - The refinement's bound is one LSB, not half, and a crossing taken on
       one decision adds the output noise.
     - serious
     - Each step of the walk is decided by a majority of three decisions, and
       the row is 2 mV by cycle 64.
     - ``calibration`` row calibration_fine, the model's ``refine_worst_mv``
   * - 28
     - A loop that holds the filtered mean on one comparator parks the input
       at that comparator's own trip whatever code offset it applies, and
       with chop alternating the two states disagree anywhere within plus or
       minus the comparator's offset, so the loop cannot see the mean move
       inside that zone.
     - serious
     - The loop steps only when both chop states agree, and when it parks on
       a zone edge it moves in by the offset that the refinement measured, in
       whole LSB. Drift inside the zone is not corrected until the mean
       leaves it, so the centre can sit up to the comparator's offset from
       0 V. A trim of the comparator's offset is not built.
     - the model's ``track_dark_ramp_centre_mv`` and
       ``track_drift_centre_mv``; doc/failures.rst, "Drift inside the dead
       zone"
   * - 29
     - The tracking loop cannot see the mean inside plus or minus the
       comparator's offset, because it moves only when the two chop states
       agree.
     - serious
     - A sign and 6-bit trim of the comparator's offset sits on the pair's
       drains, inside the chopper. One dark search of the trim with chop
       high, halved, and in traffic every disagreement steps the trim.
     - ``calibration`` row calibration_fine; the logic bench's dark and
       drifting-offset cases; the model's rows model_track_centre,
       model_dark_ramp, model_drift and model_wander, met at four corners in
       run C (``.ci/run`` on a clean clone of 3c03d74)
   * - 30
     - The tracking bench shows that the mode keeps the eye, not that the
       loop tracks.
     - serious
     - load restores the trim with the code, and ``make track-long`` runs
       the whole circuit from the dark search until the loop settles.
     - ``track``; ``make track-long`` stopped at 34.4 us with a time step
       too small, so the long run is not recorded (``signoff/pending``)
   * - 31
     - With the zone closed, a single noisy test would move the code.
     - serious
     - Once acquired, the code moves one LSB only when 5 of 7 settled tests
       agree.
     - logic bench case with a noisy comparator 0.3 LSB from a code (0
       wrong-way steps in 442)
   * - 32
     - Two trim searches end after cycle 64.
     - serious
     - One trim search, halved, then a walk of at most 8 steps and dark tests
       that end by cycle 62.
     - logic bench, largest offset with noise (last dark move in cycle 60);
       ``calibration`` at four corners
   * - 33
     - The post-amplifier's offset and input capacitance, and its duty-cycle
       budget.
     - serious
     - Not built yet.
     - ``signoff/pending``, post-amplifier
   * - 34
     - CI over its bound.
     - serious
     - load restores the trim so that ``track`` starts converged; link,
       track and comparator_chop's searches let the step grow between edges,
       and the whole-circuit decks bypass idle devices and factor with KLU
       (``doc/failures.rst``).
     - run G took 1 h 44 min on 8 cores, over the bound, with
       comparator_chop 272 of its 793 summed minutes (``signoff/pending``)
   * - 35
     - The chopped residual sat on its 0.5 mV row at ss_hot.
     - minor
     - The comparator's front end was rearranged so that the chopper sits
       on the outputs and the filtered nodes, with the selector behind it,
       inside the chop boundary.
     - ``comparator_chop`` at ss_hot, 30 samples: 0.28 mV during the
       design; rows comparator_chop, comparator_chop_trim_up and
       comparator_chop_trim_down, met in run C
   * - 36
     - Documents put the load at the first edge and described track mode
       before the trim.
     - minor
     - Third edge, the trim in the load, and the datasheet's sequence.
     - logic bench load cases, at cycle 3
