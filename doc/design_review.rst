Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were
given only the requirements and the plan. They worked concrete cases through it by
hand, and the plan was fixed before the blocks were designed. A second reading of
the plan and the specification, during the first cut, added cases A to D. A review
of the plan for the drawn core, the model and the logic added cases 9 to 15, of
which 12 and 15 came with the model. A review of the changed plan for the model, the
trim procedure and the sequencer added cases E to K, and the readings of the
signed-off macro and of part two of the plan added cases 16 to 30, and the review of
the digital mode cases 31 to 47. Each table keeps
the failing case, its severity, the fix, and the run that now covers it. Bench names
are those of ``signoff/betrim.toml`` and ``signoff/ptat_core.toml``, and a run at
"every corner" means tt, slow_cold and fast_hot.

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
     - sweep (slope, error) at every corner; model (err_mv) and model_fit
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
     - the sequencer asserts avg_valid so (seq), and startup, supply, sweep and
       mismatch read only where it is asserted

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

Model and logic
---------------

Cases 12 and 15 came from the same review and were held until the model was built.
The covering runs are those of ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A model bench that trims the transistors and the model apart puts them one
       code (about 2 mV) apart whenever the reading sits near a rounding boundary,
       and a model with no output resistance misses the emptied ADC capacitor's
       0.5 mV at -20 C.
     - high
     - One trim decision per corner: the transistors are trimmed from their own
       37 C reading and the model runs at that code, which the bench prints. The
       model holds Rout and the VOUTN divider's Thevenin resistance and runs in the
       same testbench, with the sequencer and the ADC's capacitors.
     - model (err_mv 0.029, 0.109 and 0.036 mV at tt, slow_cold and fast_hot, code
       32 at each); a model test with readings 0.4999 and 0.5001 LSB off, which
       give codes 32 and 33 and a model run at 33 only
   * - 15
     - Every ratio of the model is refitted from block runs of the same netlist, so
       a slip such as Rout of 19.75 RU moves the transistors and the model together
       and err_mv cannot catch it.
     - medium
     - model_fit runs the fit and the model alone in 1 C steps with the trim
       procedure, and rows of our own hold its slope and trimmed error at the
       specification's limits. The planted fault leaves one RU out of Rout's main
       string.
     - model_fit (model_fit_slope 8.018 to 8.020 mV/C, model_fit_error 0.45 to
       0.66 C); the fault rout_unit_left_out gives 7.63 mV/C at tt and is caught
       by model_fit_slope in the faults check

Changed plan: model, trim procedure and sequencer
-------------------------------------------------

The two-point trim, the sequencer's behaviour in the benches, the model's fit, the
production trim procedure, the parallel sweep and the noise estimate were reviewed
before they were joined, by a reviewer given only the specification and the changed
plan, who worked cases by hand. No simulation was run for the review. Cases E to K
are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E
     - The supply and start-up decks stopped at exactly 100 us, on the clock edge
       that ends the last state, so its sample_valid never fell inside the run. The
       supply bench then found no reading at 3.6 V.
     - high
     - The decks run to 100.05 us, and a run that ends with sample_valid high
       fails.
     - supply and startup at every corner; a flags test of a run that ends with
       sample_valid high
   * - F
     - The trim procedure counts 2.0 mV a code while the DAC steps 2.01 to
       2.06 mV, so a die 30.55 steps high at slow_cold keeps 2.7 mV (0.33 C).
     - medium
     - The procedure run a second time on readings taken at the codes it wrote
       moves such a die by one code. The datasheet gives the second pass.
     - a trim test with 2.057 mV steps, 30.55 steps off, that lands within half a
       step after two passes
   * - G
     - A reading exactly half a step between codes could round either way with
       floating-point noise, and a die just beyond either end of the range is
       refused although the end code would leave under one step.
     - low
     - Steps are rounded to six decimals before the half-up rounding, which is
       stated and tested. The refusal at the ends stays, because the range is the
       one the datasheet gives, and none of 300 model dies falls outside it.
     - trim tests at +0.5, -0.5, 0.49 and 0.51 steps; model-dies record
   * - H
     - The bath limit was not given, the bath was one value for the file, and a die
       read twice would get two codes.
     - low
     - The limit is 2 C from 37 C, with a bath temperature on each row or one for
       the file, and a die read twice is refused with its line.
     - trim tests of per-row baths, a bath out of limits and a repeated die
   * - I
     - At settle = 0 sample_valid stays high, so an ADC that samples before its
       falling edge takes no sample. The flags come from the counter through gates
       and can glitch in a gate netlist.
     - low
     - No change to the logic. The datasheet says that the flags are read at the
       clock edge, as the ADC's own logic does on the same clock, and that
       settle = 0 gives one-cycle states.
     - seq (Icarus timing check at settle 0, 1, 4 and 7); datasheet, ADC timing
   * - J
     - The bench's ADC switches its capacitors on a fixed 5 us grid, so it cannot
       show the margin of an ADC that acts on the sequencer's own edges, and a late
       reset would shorten the first samples.
     - low
     - The benches release rst_n at 0.5 us, so the chop edges fall on the grid,
       and the sampling is taken where sample_valid falls. A real ADC follows the
       sequencer's edges.
     - sweep, startup, supply and seq, whose readings are taken where the flags
       say
   * - K
     - The 20 points a decade of .noise do not resolve the null of the four-sample
       mean every 50 kHz, which put the reading's noise 7 to 19 % high. The estimate
       also leaves out VREF's noise, the chop modulation and three states.
     - low
     - The integration cuts each interval into steps of 1 kHz at most. The
       datasheet says what the estimate leaves out.
     - a noise test with a single pole on the deck's grid; make noise (0.61 mV rms
       a reading at tt)

The reviewer also worked the two-point trim at the ends of the range (0.44 C at
every corner from the sweep's own curves), the model bench (no chance element once
the transistors' code is reused, and under 0.1 mV hidden by comparing at three
temperatures), the planted Rout fault (19.75 RU gives about 7.64 mV/C, caught by
model_fit_slope, while one RU less in the 0.75 RU branch would give 21 RU and pass
every row) and the first readings after reset (the first at 19.985 us), and found
no fault there.

Part two: off mode, digital mode and the rest drawn
---------------------------------------------------

Once the specification was signed off, the netlists, benches and layout script
were read by one reviewer who had no part in them, and the plan for part two (an
off mode, a digital mode with an on-chip first-order sigma-delta converter, and
every block drawn) by another, given the specification, the plan and the built
design. Before the work was set out in steps a third reviewer read the steps
against the netlists and the design notes. None of them ran a simulation. Cases
16 to 30 came from these readings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Above its zero the regulator's loop gain levels off at about gm1 x Rz. gm1
       followed the rhigh bias string and Rz was rsil, so with rsil at 7.98 ohm/sq
       against bcs rhigh at fast_hot the loop crossed 0 dB again near 21.6 MHz and
       kept 29.5 deg with 6 dB more gain.
     - high
     - Rz is rhigh of the bias string's width (24 kOhm), so gm1 x Rz holds over the
       resistor corners. The plateau lies 8 to 9.4 dB below 0 dB at 15 MHz.
     - regloop (reg_pm, reg_pm_6db) at every corner, and reg_pm_rsil_high and
       reg_pm_6db_rsil_high at fast_hot with rsil at 7.98 ohm/sq
   * - 17
     - Twelve bleed devices had L of 18 to 40 um, beyond the 10 um of the kit's
       nmosHV and pmosHV PCells, so the bleed could not be drawn as simulated.
     - high
     - Every MOS is a device or a series stack of devices inside the PCell range,
       with the fold built of one repeated unit.
     - a pytest check of every MOS in spice/; trim and mismatch on the stacked bleed
   * - 18
     - regloop_light loaded the regulator with its divider alone, a load that never
       occurs.
     - medium
     - The bench builds the sensor with the core's mirror gate held at VREG, so the
       dividers, the capacitance and the start-up leg (12 to 15 uA) stay.
     - regloop_light (reg_pm_light) at every corner
   * - 19
     - regloop and bleedloop read only the first 0 dB crossing.
     - medium
     - Both write their loop gain, and bench/loop.py reads every crossing and the
       margin with the loop gain raised by 6 dB.
     - regloop, bleedloop (pm_deg, pm_6db_deg); loop tests with a plateau that
       crosses again only with 6 dB more gain
   * - 20
     - Each reading started from an operating point in state 00, so none held the
       CHOP1 falling edge.
     - low
     - The transient readings run five states and read the last four.
     - sweep, model and the die record; a sweep test whose first state carries
       0.2 V that no reading may hold
   * - 21
     - In the digital mode VOUTP overshoots during start-up, about 28 pC against
       8.6 pC a count, so a conversion started after a few reset periods is off.
     - high
     - The readout waits a wake count of at least 64 us in the digital mode.
     - readout bench (the wake after EN and after each change into the digital mode);
       the digital bench is written and not yet in CI
   * - 22
     - The integrator amplifier's output carries the whole of Inet - BS x Iref, up to
       9.5 uA at fast_hot, which a class-A output of 2 to 4 uA cannot.
     - high
     - A class-AB output or at least 12 uA of class A, with VOUTP's excursion held by
       a row.
     - the modulator bench, not built yet
   * - 23
     - The level shifters' latch keeps its state when DVDD falls, so a chip that gates
       DVDD with EN high would leave the macro on at 52 to 62 uA.
     - high
     - EN is not latched: the pin's NMOS pulls a node down against a weak rhigh to
       VDD, and a weak rhigh holds the pin low. The outputs are pulled to VSS from
       the VDD domain.
     - enable (dvdd_off_current, off_current) at every corner; the planted latch on
       EN, caught by dvdd_off_current
   * - 24
     - The whole circuit costs about 2.2 CPU seconds a simulated microsecond, so a
       conversion of 2^10 periods and the new benches would pass the CI bound.
     - high
     - The trim steps run on the bleed with its output stage, the mismatch and trim
       figures are operating points, and each bench is as short as its figure
       allows. The digital mode's test setting of Nc = 64 comes with that mode.
     - CI's CPU time, 9,197 s on a clean clone of commit add3fef (Design notes,
       "CI time"); the digital benches' CPU time in the design notes, "CI time"
   * - 25
     - A chop state stepped every Nc/4 leaves the chopped devices' flicker noise in a
       long conversion.
     - medium
     - A fixed chop interval with Nc a whole number of chop cycles.
     - readout bench (the chop interval at Nc = 64 and at 2^10 and above)
   * - 26
     - The skewed-resistor crossing had been set at 2.7 V, where the unmended
       regulator passes.
     - high
     - The crossing is fast_hot with rsil alone at 7.98 ohm/sq, and CI runs it.
     - reg_pm_rsil_high, reg_pm_6db_rsil_high, bleed_pm_rsil_high,
       bleed_pm_6db_rsil_high; Corner crossings, "rsil against rhigh"
   * - 27
     - The plan's CPU table already overran: a fifth state, the enable bench and the
       digital benches had no measured cost.
     - high
     - Each new bench was timed at tt before it went into CI, the fifth state applies
       to transient readings alone, and the enable bench takes long steps while the
       logic is down.
     - CI's CPU time, 9,197 s on a clean clone of commit add3fef, and each
       bench's, timed at each corner (Design notes, "CI time")
   * - 28
     - An Iref copied from the bleed's sink reference would carry the trim DAC's
       current and make a trim step 1.7 times its size in the digital mode.
     - high
     - Iref gets its own unit copy of the fold, ahead of the DAC. The fold is
       already built of one repeated unit.
     - iref (iref_code, iref_ratio, iref_flat) at every corner; the digital bench's
       reading_error_c once it is in CI
   * - 29
     - A wake count in the analog mode would put the first four-state reading past
       50 us.
     - high
     - The sequencer steps from EN rising in the analog mode.
     - enable (wake) at -20 and 85 C at every corner; through the readout; readout bench (no wake in the analog mode)
   * - 30
     - The drawable-device repair sat in the drawing step, after the trim and mismatch
       benches were to be rebuilt on the long devices.
     - medium
     - The bleed was stacked first, and the trim and mismatch benches were rebuilt on
       it.
     - trim and mismatch on the stacked bleed

Digital mode
------------

Before the modulator was designed, one more reviewer who had no part in the plan
was given the specification and the changed plan and worked the digital mode by
hand, with the kit's model cards for rhigh and cap_cmim. No simulation was run. We
took the fixes below into the plan, except where the table says otherwise. Where the
modulator is named, the fix is part of its design, which is not joined to the macro
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The new benches add 1,950 to 2,900 CPU seconds to the 9,200 of part one, and
       the digital bench alone needs 134 us a corner from EN low, about 308 CPU
       seconds.
     - high
     - Each new bench is timed at tt before it goes into CI. The supply bench became
       operating points, and the digital supply current runs one conversion with
       the pins driven directly and no wake. A first whole-circuit run in the
       digital mode cost about 13 CPU seconds a simulated microsecond, so the
       digital benches are not in CI yet.
     - CI's CPU time and each bench's (Design notes, "CI time");
       ``signoff/pending`` (digital_rows)
   * - 32
     - In the digital mode VOUTP is the summing node, and an ADC emptying its 2 pF on
       the pin takes 2 pC (0.23 count) at each sample.
     - high
     - A switch between the internal node and the pin, open in the digital mode with
       the pin held at VSS, and sample_valid and avg_valid held low in the digital
       mode.
     - readout bench (flags in the digital mode); the output stage's block deck
       (Design notes, "Output stage")
   * - 33
     - With the comparator's threshold at the 1.0 V virtual ground, one state of
       9.5 uA at fast_hot takes the integrator's output down 0.70 V in a period, to
       0.30 V.
     - medium
     - The threshold sits near 1.3 V, Cint is 15 pF, and the output's extremes are
       printed.
     - the modulator bench, not built yet
   * - 34
     - An NMOS input pair at a 1.0 V common mode leaves no room for its tail at
       slow_cold.
     - medium
     - The integrator amplifier has a PMOS input pair and the comparator an NMOS
       input.
     - the modulator bench, not built yet
   * - 35
     - The dump node had no source of its own, and 7.5 to 11.4 uA from a divider tap
       would collapse it.
     - medium
     - The dump node is held at the virtual ground by its own small loop.
     - the modulator bench, not built yet
   * - 36
     - SDCLK through the latching level shifter can take 200 ns at slow_cold, and a
       steering pair driven by the comparator gives pulses that depend on the
       input.
     - medium
     - The steering pair is driven from a latch retimed on the clock, and the readout
       reads BS a whole period after the edge that made it.
     - readout bench (BS 40 and 700 ns late); the modulator bench, not built yet
   * - 37
     - The modulator bench has no core and so no chop edge, and the charge of an edge
       was not measured.
     - medium
     - The digital bench prints the charge of each chop edge in counts.
     - the digital bench's chop_charge_counts (bench/digital.py and its tests),
       not yet in CI
   * - 38
     - Within one count at Nc = 64 is 3.65 C, so an Iref error of 2.5 % passes
       count_error there.
     - medium
     - Iref's ratio has rows of its own, and the reading has a row against the run's
       temperature.
     - iref (iref_ratio); the digital bench's reading_error_c, not yet in CI
   * - 39
     - A CI form of 256 periods with a 256-period chop interval would hold one chop
       state.
     - medium
     - The readout accepts only Nc = 64 (16 periods a state) and 2^10 to 2^16
       (256 a state). The modulator's short form has no core and no chop.
     - readout bench
   * - 40
     - The digital bench runs only at 37 C at every corner, so the ends of the
       temperature range never run with the core in the digital mode.
     - medium
     - Not taken: the digital bench reads at the trim temperature, as its row asks.
       The modulator bench is to cover the single-state inputs of -20 to 85 C at
       3 sigma (2.0 to 6.2 uA).
     - modulator; the ends on the whole circuit are left to the modulator's corner
       step
   * - 41
     - What the readout does with start while busy, EN or MODE changing
       mid-conversion, and osr out of range was not defined.
     - medium
     - An EN or MODE change aborts, start while busy is ignored, done is one cycle,
       and osr codes outside the table are refused.
     - readout bench and the reset test
   * - 42
     - A change back to the analog mode would average one stale state, about 14.5 C
       high.
     - medium
     - The sequencer restarts on every change into the analog mode.
     - readout bench
   * - 43
     - A wake of 64 periods lasts only 32 us at 2 MHz.
     - low
     - The readout's clock is 1 MHz and the wake is 64 periods of it, 64 us.
     - readout bench
   * - 44
     - A latch that keeps the last decision of the reset makes the first period steer
       Iref while the count starts one bit later.
     - low
     - BS is cleared while SDRST is high, and exactly Nc decisions are counted.
     - readout bench; the modulator bench, not built yet
   * - 45
     - The digital-mode supply budget left out the Iref reference, the virtual-ground
       divider and the dump node's holder.
     - low
     - A class-AB output, with its branches budgeted in the modulator's design.
     - idd_digital at tt, not yet in CI (72.2 uA in a first run with a first
       modulator)
   * - 46
     - A minimum VOUTN switch at the VREG end would lower VOUTN by 3.4 mV across the
       range.
     - low
     - An 80 um PMOS lowers VOUTN by 0.03 to 0.05 mV from -20 to 85 C at every
       corner.
     - sweep (error); the output stage's block deck (Design notes, "Output stage")
   * - 47
     - The Rout switch, off in the digital mode, leaks from the summing node.
     - low
     - 0.29 nA at fast_hot and 85 C through the 200 um switch, 0.009 C.
     - the output stage's block deck (Design notes, "Output stage"), outside CI
