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
     - M = 64 (64 1x and 512 8x units, 576 instances, 24 by 24 with two rows of
       dummies), four-state sigma held near 18 mV, ratio aimed at 0.35 to 0.4.
     - mismatch (dem_spread_ratio 0.39, 18.08 mV over 46.10 mV), 30 seeds at tt,
       extracted core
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
       error and slope at -20, 37 and 85 C. Rptat is eight strings of eight RU,
       so the resistors add little slope error, and the array has 64 and 512
       units.
     - mismatch (error_trimmed_mismatch, worst 1.43 C, and slope_trimmed_mismatch,
       7.86 to 8.12 mV/C), 30 seeds at tt, extracted core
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

Drawn core
----------

Cases 9 to 11, 13 and 14 came from the review of the plan for the drawn core. Each
covering run below simulates the extracted core with the other blocks as schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The core's own amplifier loop, the floating legs driving the PMOS mirror
       gate, had no stability figure.
     - high
     - The loop is opened at the port pair VBPO and VBP of ptat_core, which
       sensor.spice joins, and benched at CHOP = 00 with its bias, its output
       load and the regulator's VREG.
     - coreloop (core_pm): 89.9 to 90.1 deg at -20 and 85 C at every corner,
       crossover 255 to 336 kHz
   * - 10
     - With its divider alone as load, before the core starts or when it never
       does, a block deck gave the regulator 37 deg at tt.
     - medium
     - Rz of 33 kOhm on the VREG side of Cc, which gives lead where the pass
       device's output pole moves down to about 6 MHz. A row of our own holds it.
     - regloop_light (reg_pm_light): 65.5, 66.4 and 67.3 deg at tt, slow_cold
       and fast_hot
   * - 11
     - At each CHOP1 edge both leg-source switches were off for tens of ns, so
       X - Y swung by up to 117 mV and VBPC took about 1 us to recover.
     - medium
     - chop_driver makes the source switches make-before-break, the source
       switches are NMOS only and 10 um wide, and the drain switches' PMOS halves
       take the overlapping gates. The bench prints the peak excursions.
     - chopsettle (chop_settle): 3.22 us worst (slow_cold, -20 C) against 4 us,
       with VOUTP 8.5 mV, VBP 74 mV and VREG 76 mV at their peaks
   * - 13
     - The nominal die needed code 29 at every corner, so 0.75 C of the range
       was spent before mismatch.
     - medium
     - VOUTN is 0.2151 of VREG, the DAC carries half an LSB that is always on,
       and the array and Rptat are larger. The nominal die trims at code 32 at
       every corner. Three sigma of 18.08 mV plus each corner's offset leaves
       4.3 to 4.5 steps below code 63 and 4.6 to 5.9 steps above code 0.
     - sweep (code 32, offsets +0.01, +0.55 and -0.81 mV at tt, slow_cold and
       fast_hot), trim (ranges 7.80 to 7.96 C down, 8.05 to 8.22 C up), mismatch
       (codes 16 to 47 over 30 seeds)
   * - 14
     - CI had about 2,500 CPU seconds left of its 30 minutes before the core
       loop, the drawn core's checks and chopsettle were added.
     - medium
     - The mismatch benches are one run a seed with the trimmed rows at the
       locked rows' temperature, the transients are as short as their figures
       allow, two rows of dummies replace the ring, and ``make test`` runs the two
       configurations side by side.
     - CI time, measured by .ci/run on a clean clone and given in each closing note
