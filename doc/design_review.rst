Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases through
it by hand, and the plan was fixed before the blocks were designed. A second
reading of the plan and the specification, during the first cut, added cases A to
D. A review of the plan for the drawn core, the model and the logic added cases 9 to
15, of which 12 and 15 come with the model. Each table keeps the failing case, its
severity, the fix, and the run that now covers it. Bench names are those of
``signoff/betrim.toml`` and ``signoff/ptat_core.toml``, and a run at "every
corner" means tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bleed NMOS with R0 in its source at 0.6 V needs VOUTP near 0.9 V. Below
       about 30 C the sink falls into triode and the reading is 9 to 16 C high.
     - high
     - Ibleed is folded through a PMOS mirror into a cascoded NMOS sink referenced
       to VSS, which holds down to 0.35 V. The window starts at 0.60 V at -20 C.
     - sweep (error, slope) at every corner from -20 C
   * - 2
     - npn13G2 has tnf = 1.5e-4 /K, so a ratio sized from dVbe at 27 C gives
       8.37 mV/C and up to 2.6 C after trim.
     - high
     - N x Rout/Rptat is sized from the simulated slope over -20 to 85 C
       (41.5, Rout = 20.75 RU), and the 0.4 C bow is budgeted.
     - sweep (slope, error) at every corner; the model row is open
   * - 3
     - A PMOS-input error amplifier cannot lift the pass gate above VREF + Vgs, so
       VREG runs away above about 2.7 V.
     - high
     - NMOS-input pair with a PMOS mirror load referred to VDD.
     - supply (line, vreg_line) and regloop at every corner
   * - 4
     - With 16 us states a four-state reading needs 64 us, more than the 50 us of
       the startup row.
     - high
     - 5 us states, each sampled at its end, and the reading as the mean of the
       four most recent states.
     - startup (settle_us) at -20 and 85 C at every corner
   * - 5
     - A start-up leg that leaves 0.5 uA in one branch reads as about 18 C in that
       state.
     - high
     - The leg is cut off hard once the core runs; its residual must stay below
       1 nA.
     - startup (startup_leg) at -20 and 85 C at every corner
   * - 6
     - With M = 8 the bipolar array alone gives 44 mV sigma, so the trim covers
       only 1.45 sigma.
     - medium
     - M = 48 (432 unit instances), unchopped sum held near 21 mV, ratio aimed at
       0.35.
     - mismatch (dem_spread_ratio), 30 seeds at tt
   * - 7
     - The line budget divided by the 0.6 V tap instead of VREG.
     - low
     - The output moves -0.81 mV per mV of VREG, so VREG may move 2.5 mV.
     - supply (line, vreg_line) at every corner
   * - 8
     - The supply budget left out about 13 uA of copies and fold.
     - low
     - Budget corrected to about 51 uA.
     - idd at tt
   * - A
     - Array mismatch is proportional to absolute temperature, so the one-point
       trim leaves a slope error: a 3 sigma die (54 mV at 37 C) keeps 1.24 C at
       -20 C and 2.2 % of slope, and no bench trims a mismatched die.
     - high
     - A seeded run trims each die at 37 C with the trim procedure and holds its
       error and slope at -20, 37 and 85 C. Rptat is four strings of four RU
       and RU has four times the area, so the resistors add little slope error.
       The array is not enlarged yet.
     - mismatch (error_trimmed_mismatch, slope_trimmed_mismatch), 30 seeds
       at tt, extracted core
   * - B
     - With Ibleed x Rout of 1.32 V a step of 0.13 % is 1.71 mV, not 2.0 mV, the
       range is -6.9 to +6.6 C, and the direction of the code is not stated.
     - medium
     - The LSB is 0.152 % of Ibleed (2.0 mV). A higher code sinks more and lowers
       the output, and the trim procedure counts that way.
     - trim (trim_step_min, trim_step_max, trim_range_up, trim_range_down) over
       all 64 codes at every corner; trim procedure tests
   * - C
     - The ADC's 2 pF capacitors were simulated as always connected. An ADC that
       connects an emptied capacitor only when sample_valid rises gets 2.1 tau and
       reads about 12 % low.
     - high
     - The ADC connects its emptied capacitors at each chop edge and samples at
       the end of the state. Every transient bench switches its capacitors so.
     - sweep, startup, supply, idd, mismatch, trim (bench/betrim_tb.spice)
   * - D
     - A sliding four-state average passes the startup row at 45 us, but a
       sequencer that flags only every fourth state gives its first good flagged
       reading at 60 us.
     - medium
     - The sequencer asserts avg_valid after every state once four samples are
       held, and the reading is the mean of the latest four.
     - startup reads only where avg_valid would be asserted; the sequencer is not
       built yet and its rule is on the pending list
