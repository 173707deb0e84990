Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read
only the specification, the plan and the locked limits and worked concrete
cases through it. A second reading of the plan added the last row. The table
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
     - Stage 1 runs at 0.25 mA with R1 near 1.8 kOhm, the loop gain is held
       between 3.5 and 6, and Rf is set from the simulated loop gain so that
       Zt is 65.0 dBOhm at tt.
     - ``tia_loop`` prints ``t0``, ``tia_ac`` prints ``zt_dbohm``, at the
       four corners
   * - 3
     - The headroom budget used long-channel thresholds, leaving the CS pair
       and the followers without saturation margin at ss_cold.
     - serious
     - Every sink is a degenerated mirror unit sized for low vdsat, R1 drops
       0.45 V at tt, and the CS pair and followers are wide. ``tia_ac`` prints
       vds - vdsat of every amplifier and bias NMOS, and the project row
       ``saturation_margin`` holds the smallest to 50 mV at every corner.
     - ``tia_ac``, row saturation_margin
   * - 4
     - Rf Cf and the loop crossover drift apart over corners, which costs 6 to
       10 degrees at ss_cold.
     - serious
     - The phantom zero is placed for a typical margin well above 65 degrees.
       ``tia_loop`` repeats the loop with Cf at 0.8, 1 and 1.25 times its
       value and prints the smallest margin as ``pm_cf_spread_deg``, which
       the project row ``pm_cf_spread`` holds above 57 degrees. The
       crossings are not run yet and stand on the pending list.
     - ``tia_loop`` at the four corners, rows pm and pm_cf_spread
   * - 5
     - After a dark trim the zero level sits on a 0 V threshold, so the error
       count would depend on the sign of the residual offset.
     - serious
     - The link testbench drives 0 to 50 uA and slices at the mean of its
       PRBS7 waveform. The datasheet will state that the next stage slices at
       the middle of the eye.
     - ``link`` at every corner, and ``tests/test_link_eye.py`` with the
       waveform moved 10 mV each way
   * - 6
     - R1 mismatch dominates the offset. At 0.69 um width the DAC range would
       cover under 3 sigma.
     - serious
     - R1 and R2 are 2 um wide. The calibration testbench prints the final
       code of every sample, so a sample at full scale shows.
     - ``calibration`` at every corner and sample, ``final_code``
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
     - ``tia_noise`` at ss_hot
   * - 12
     - The rows for transimpedance, bandwidth, phase margin and noise are
       specified on the extracted core, but the only configuration is of kind
       models and judges them on the schematic, so layout capacitance could
       lower the phase margin unseen.
     - serious
     - Until tia_core is drawn, these rows are met on the schematic only, and
       the pending list holds the extracted-core item open. The drawn core
       gets a configuration of kind analog that runs ``tia_ac``,
       ``tia_loop`` and ``tia_noise`` on the extracted netlist with the same
       limits, and the model's bandwidth is compared with that netlist.
     - ``signoff/pending``, row extracted_core
