Design notes
============

Each note gives a failure met while designing, its cause and the fix. Every figure
is from schematic simulation at the corner named, unless the note says extracted.
Figures of a single block come from block decks run while that block was designed,
which are not kept in the repository. Figures of the whole circuit name the bench of
``signoff/betrim.toml`` or ``signoff/ptat_core.toml`` that made them, run with
``signoff sim CONFIG BENCH --corner CORNER``.

Regulator
---------

Supply rejection of -9 to -16 dB at 100 kHz
  With Cc at 3.75 pF the loop crossed over at 0.25 to 0.56 MHz. Above the dominant
  pole, Cc ties the pass gate to VREG, so ripple on VDD modulates the pass device's
  source-gate voltage and only the loop gain at 100 kHz rejects it. We raised the
  crossover to 3 to 6 MHz (Cc 0.54 pF, Rz about 16 kOhm, a short pass device), which
  gives -25 to -32 dB from VDD to VREG at 100 kHz.

Phase margin of 42 to 58 deg without a feed-forward capacitor
  The 240 kOhm seen at the divider tap makes a pole with the input pair's gate. A
  0.22 pF capacitor across R2 cancels it and adds about 20 deg.

Phase margin of 52 to 60 deg at fast_hot with a long pass device
  The pass device at W = 40 um, L = 1 um put the gate pole too low. L = 0.5 um and
  W = 80 um add 8 to 10 deg.

Amplifier current of 7.3 uA with a 4 x 100 um bias resistor
  The resistor was too small. Eight rhigh segments of 92 um (about 2.4 MOhm) bring
  the bias to about 1 uA at 3.0 V.

Crossover spread of 3.3 MHz at slow_cold to 6.2 MHz at fast_hot
  With resistor bias the amplifier current follows VDD and the rhigh corner (0.57 to
  1.8 uA). Cc is sized at fast_hot. A constant-gm bias would narrow the spread but
  needs a start-up of its own, so it was left for later.

Phase margin of 55 to 58 deg with the divider alone
  With only its own divider as load (2.6 uA, before the core starts) the pass device
  has about 60 uS, so the output pole near 6 MHz sits close to the 2.8 MHz crossover.
  The 16.5 kOhm zero resistor equalled 1/gm of the pass device and gave no lead. Rz is
  now 33 kOhm and sits on the VREG side of Cc. The regloop_light bench gives 65.5,
  66.4 and 67.3 deg at tt, slow_cold and fast_hot, and regloop with the sensor load
  106, 102 and 112 deg. A block deck with an added ideal 3 pF on VREG, which is how the
  37 deg of the design review's block deck is reproduced, gives 45 to 47.5 deg. We do
  not hold that case, because the sensor never hangs its capacitance on VREG without
  its dividers' 2.1 to 4.5 uA, and a block deck with the core held off gave 77.5 to
  78 deg.

Supply rejection lost with a longer Rz on the pass gate
  A 33 kOhm rsil between the pass gate and Cc cut the rejection at slow_cold from 29.1
  to 27.9 dB, because its 0.23 pF to the substrate holds the gate towards VSS rather
  than VDD. With Rz on the VREG side of Cc the psr bench gives 30.6 dB at slow_cold,
  33.4 dB at tt and 37.1 dB at fast_hot.

Loop gain flattening near 0 dB with Rz of 40 to 50 kOhm
  With the sensor load at fast_hot the gain above the zero levels off at gm1 x Rz. At
  50 kOhm the crossover jumped to 24 MHz and the margin fell to 50.7 deg, so Rz stays at
  33 kOhm, where the plateau lies 2 to 3 dB below 0 dB.

Bias resistor fed from VREG
  Feeding most of the bias resistor from VREG, so that the bias would not follow VDD,
  left the loaded operating point failing at slow_cold and in a false state at tt
  (VREG at 3.0 V, pass gate at 0 V). That change was dropped.

Phase margin read at the first 0 dB crossing alone
  regloop and bleedloop took the margin with a meas at the first 0 dB crossing, so a
  loop gain that levels off near 0 dB and crosses again later went unseen. Both benches
  now write the loop gain, and bench/loop.py reads every crossing, as it does for the
  core loop. It prints the worst margin (pm_deg) and the worst margin with the loop gain
  raised by 6 dB (pm_6db_deg).

Loop gain level with 0 dB at fast_hot with rsil at its high extreme
  Above the zero the loop gain levels off at about gm1 x Rz. gm1 followed the rhigh
  bias string and Rz was rsil, and the kit's corners move the two layers together. The
  new reading gave 112.4 deg at fast_hot but 47.4 deg with 6 dB more gain. With rsil
  alone at 7.98 ohm/sq after fast_hot's library (rhigh at bcs) the loop gain stayed 0.2
  to 0.5 dB above 0 dB from 10 to 20 MHz, the crossover moved from 6.9 to 21.6 MHz and
  the margins fell to 84.1 and 29.5 deg. Rz is now rhigh of the bias string's width,
  0.5 um x 8 um (about 24 kOhm), so gm1 x Rz holds over the rhigh corners and
  temperature and no longer sees rsil. At 15 MHz the loop gain now lies 8.0 to 9.4 dB
  below 0 dB at the three corners, and regloop gives 98.4, 102.3 and 93.4 deg at tt,
  slow_cold and fast_hot, with 101.7, 107.5 and 94.3 deg at 6 dB more gain. The psr,
  supply and startup benches read as before (31.1 dB at slow_cold, 0.57 mV of VREG
  change at fast_hot, 45 us at slow_cold and -20 C).

Light-load bench with the divider alone
  regloop_light loaded the regulator with its own divider only, a load that never
  occurs. The bench now builds the sensor level with VBP, the mirror gate line, tied to
  VREG, which is where it sits before the core starts. The mirror and every copy then
  carry nothing, while the dividers, the sensor's capacitance and the start-up leg
  stay. The leg draws 12 to 15 uA from VREG in that state, and the bench gives 92.0,
  98.8 and 82.9 deg at tt, slow_cold and fast_hot. With the divider alone the smaller
  Rz gives 63.4, 69.2 and 59.0 deg (a block deck), against 65.5 to 67.3 deg with the
  rsil Rz, because the zero now sits higher.

Bleed and trim DAC
------------------

Sink output resistance of 42 MOhm
  The cascode bias diode (1 um / 10 um) left the bottom sink devices at 0.15 V, close
  to triode, and the cascodes were only 1 um long. That would have cost about 0.55 %
  of slope. A 0.5 um / 10 um diode now leaves 0.22 to 0.25 V, the cascodes are 4 um
  long and the bottom units 5 um / 8 um, so the sink shows 0.6 to 1.6 GOhm.

Trim step 4 % high with a 39-unit DAC reference
  Channel-length modulation in the 1/16 copy and in the DAC units, whose drains sit
  at another voltage than the reference diode's, raised the step to 0.158 %. The
  reference count was set from simulation to 40 units, which gives 0.1516 %.

Trim steps of 0.081 to 0.287 % under MOS mismatch
  DAC units of 0.5 um / 8 um ran in weak inversion from a small reference chain. With
  1 um / 10 um DAC units, 2 um / 8 um fold units and 4 um / 8 um turnaround devices
  the steps spread from 0.103 to 0.246 % over 10 seeds at tt, monotonic in every seed.

Bleed current of 8.9 uA from VREG
  Bias copies of 1/8 and a 240-unit divider drew too much. Copies of 1/16 (about
  0.29 uA each) and a 320-unit divider bring it to 7.7 uA.

Bleed loop operating point failing at slow_cold
  With the regulator in the loop bench, ngspice found a singular matrix, gmin and
  source stepping failed, and the transient fallback ran for minutes through the
  1 GH loop-break inductor. A nodeset on VREG, FBO and FBI lets it converge.

Untrimmed spread dominated by the bleed's MOS mismatch
  A DC study of the whole circuit at tt and 37 C over 30 seeds, with the kit's
  mismatch switched off device by device, gave 26.2 mV of sigma for the four-state
  reading at code 32, with 12.9 mV from the bleed's MOS devices. The trim range
  (about 62 mV either way) then holds 3 sigma with no step to spare. A block deck of
  the bleed alone (ideal VREG, IBL and VOUTP, 30 seeds, sigma of Ibleed in mV of
  output) named the parts: OTA loads 10.7 mV, sink mirror 9.6, OTA pair 5.6, fold 4.2,
  DAC 1.8 and resistors 2.3, 14.9 mV in all. The OTA ran at 0.29 uA with every device
  in weak inversion, so its loads counted at the input as much as its pair, and the
  mirrors ran at low overdrive. The OTA now has 1.2 uA of tail, a 20 um / 5 um pair in
  weak inversion and 18 um long loads in strong inversion; the fold units are
  2 um / 24 um, the sink units 5 um / 32 um and the DAC reference copies long. The
  same deck gives 4.4 mV in all (3.1 mV of it from the sink). The larger gates and
  the faster pair moved the loop's poles: with C1 at 0.3 pF the margin fell to 55 deg,
  so C1 is 1.9 pF, and the deck gives 64 to 66 deg at 0.44 to 0.50 MHz over the
  corners, against 76 to 78 deg at 1 MHz before. The sink still keeps its current
  within 0.02 % down to 0.42 V at slow_cold and -20 C. The cascode diode is now
  0.5 um / 20 um, so the long sink devices keep 0.39 V.

Devices longer than the PCell allows
  Twelve bleed devices had L of 18 to 40 um, and the kit's PCells stop at 10 um. Each is
  now a series stack of units with one gate and the same total W/L: XMN3 2 x 10 um, the
  OTA loads XMN4 to XMN7 2 x 9 um, the fold XMP8 to XMP10 3 x 8 um, the DAC reference
  XMN9 and XMN10 4 x 10 um, and the sink XMN12 and XMN14 4 x 8 um. The fold is built of
  one unit, 1 um / 8 um three deep, so XMP8 and XMP9 have 16 fingers of it and XMP10 one.
  In every stack only the drain-side unit saturates, as in one long device. Whole-circuit
  operating points at code 32 and CHOP 00 (extracted core, each corner's temperature)
  give the figures below against the unstacked bleed.

  .. list-table::
     :header-rows: 1

     * - figure
       - tt, 27 C
       - slow_cold, -20 C
       - fast_hot, 85 C
     * - Ibleed, before and after (uA)
       - 5.5412, 5.5407
       - 3.9894, 3.9866
       - 8.4388, 8.4426
     * - sink drain NO, before and after (V)
       - 0.376, 0.363
       - 0.290, 0.276
       - 0.528, 0.516
     * - Vds - Vdsat of the sink's top unit XMN14A (V)
       - 0.057
       - 0.019
       - 0.132
     * - Vds - Vdsat of the cascode XMN13 (V)
       - 0.463
       - 0.200
       - 0.742
     * - Vds - Vdsat of the OTA pair (V)
       - 0.20
       - 0.32
       - 0.016

  The unstacked XMN14 kept 0.058 V above Vdsat at slow_cold. The stacked sink holds its
  drain 13 mV lower, because the stacked diode XMN3 gives VCN 17 mV lower, and a block
  deck of the bleed alone (VOUTP swept, slow_cold, -20 C) still keeps Ibleed within
  0.02 % of its 0.6 V value down to VOUTP = 0.40 V, as before. Its output resistance
  there is about 1.0 GOhm against 1.4 GOhm before. The OTA pair at fast_hot keeps 16 mV
  above Vdsat in weak inversion (9 mV before). The bleedloop bench gives 65.5, 67.8 and
  64.0 deg at tt, slow_cold and fast_hot (459, 336 and 620 kHz), against 65.5, 67.8
  and 64.5 deg before, with one 0 dB crossing at each corner and the loop gain at least
  7.5 dB below 0 dB from twice the crossover up.

Nominal die 1.3 steps high and DAC step 4 % low after stacking
  With the stacks alone, the whole circuit at tt, 37 C and code 32 read 538.67 mV
  against 536.05 mV before, and Ibleed at each corner fell by 0.16 to 0.27 %. XMP10 is
  now the same 1 um unit as the fingers of XMP8, where before it was 1 um wide against
  2 um fingers and carried about 4 % more than 1/16 of the fold current. That excess set
  the DAC reference current, and the 40-unit reference count had been chosen to absorb
  it (Trim step 4 % high with a 39-unit DAC reference, above). The reference diode XMP11
  now has 39 units, which brings the step back near 2.0 mV, and the always-on part of
  the DAC is one unit into SUM instead of two units in series (about half an LSB). The
  whole circuit then reads 536.05 mV at tt, 37 C and code 32, and Ibleed is back within
  0.07 % of its unstacked value at every corner. With 39 units and the half LSB it read
  537.04 mV, half a step high.

DAC step and trimmed spread before and after stacking
  The trim bench (bleed deck for the steps, whole circuit for the range, extracted core)
  gives the figures below. At tt the same bench on the unstacked bleed gives 2.032 to
  2.034 mV and 8.132 / 7.877 C, exactly what the former 64-point bench gave, and on the
  stacks with the former 40-unit reference 1.954 to 1.957 mV and 7.819 / 7.574 C.

  .. list-table::
     :header-rows: 1

     * - corner
       - step before (mV)
       - step after (mV)
       - range up / down before (C)
       - range up / down after (C)
     * - tt
       - 2.032 to 2.034
       - 2.004 to 2.006
       - 8.132 / 7.877
       - 8.019 / 7.768
     * - slow_cold
       - 2.053 to 2.057
       - 2.000 to 2.004
       - 8.218 / 7.959
       - 8.009 / 7.755
     * - fast_hot
       - 2.012 to 2.014
       - 2.006 to 2.007
       - 8.053 / 7.801
       - 8.025 / 7.774

  The figures before are those of the former trim bench in the CI run behind the
  datasheet. The step now lies within 0.4 % of the trim procedure's 2.0 mV at every
  corner. The mismatch bench (30 seeds, tt, 37 C, extracted core) gives the spread
  below. Before is the former transient form on the unstacked bleed, after is the
  operating-point form on the stacks, which reads the same seeds within 0.07 mV at
  37 C (Mismatch bench as operating points against the transient form, below). The
  stacks give each unit its own draw, so a seed's bleed is a new die and only the
  statistics compare.

  .. list-table::
     :header-rows: 1

     * - figure
       - before
       - after
     * - sigma of one state (mV)
       - 46.10
       - 46.76
     * - sigma of the four-state average (mV)
       - 18.08
       - 18.18
     * - ratio
       - 0.392
       - 0.389
     * - worst error after the 37 C trim (C)
       - 1.43
       - 1.48 (seed 17)
     * - slope of the trimmed dies (mV/C)
       - 7.86 to 8.12
       - 7.88 to 8.12
     * - worst error after the two-point trim (C)
       - 0.46
       - 0.47
     * - trim codes
       - 16 to 47
       - 13 to 48

  The spread of the average grows by 0.1 mV, well inside what 30 seeds can resolve,
  and three sigma (54.5 mV, 27 steps about code 32) still leaves 4 to 5 steps of the
  range at either end at tt.

Iref for the digital mode
  Iref is a cascoded NMOS sink whose reference is its own copy of the fold, taken ahead of
  the DAC. Four fold units (XMP19, each 1 um / 24 um as 3 x 8 um in series) feed a cascoded
  diode of three sink units (XMN27 and XMN28), and the sink has 37 such units (XMN29 and
  XMN30). A unit is 2 um / 40 um as 4 x 10 um under a 2 um / 5 um cascode, which is the
  current density of the bleed's own sink, so both cascodes share VCN. Iref is 4/16 x 37/3
  of the R0 current and Ibleed at code 32 is 2 x (1 + 33/624) of it, so the design ratio
  Iref/Ibleed at code 32 is 962/657 (1.46423). Iref x Rout is then 1.2 V x 20.75/20 x 37/24
  = 1.9194 V, a span of 239.9 C against the 240 C of the trim procedure. The iref bench
  (extracted core) gives the figures below.

  .. list-table::
     :header-rows: 1

     * - figure
       - tt
       - slow_cold
       - fast_hot
     * - Iref, IREF at 1.0 V, code 32 (uA)
       - 8.100
       - 5.831
       - 12.333
     * - Ibleed at code 32 (uA)
       - 5.533
       - 3.983
       - 8.425
     * - iref_ratio_pct, against 962/657 (%)
       - -0.0229
       - -0.0225
       - -0.0226
     * - iref_code_pct, code 63 less code 0 (%)
       - 2.5e-7
       - 1.9e-7
       - 3.8e-7
     * - iref_flat_pct, IREF from 0.8 to 1.2 V (%)
       - 0.0027
       - 0.0062
       - 0.0015
     * - iref_swing_pct, worst over 0.6 to 1.6 V (%)
       - -0.0040
       - -0.0086
       - -0.0188

  The four fold units add 12 % to the gate area on FOLD. The bleedloop bench gives 65.50,
  67.84 and 64.00 deg at tt, slow_cold and fast_hot, and 51.14, 54.66 and 48.82 deg with
  6 dB more gain, against 65.50, 67.84 and 64.00 deg and 51.15, 54.66 and 48.83 deg before.
  The trim bench at tt gives the same steps within 1 uV (2.004 to 2.006 mV). The reference
  branch adds 0.66 uA to the supply current (idd bench at tt, 52.34 to 53.00 uA).

Iref cascode out of saturation at 0.6 V at fast_hot
  At fast_hot VCN sits at 1.27 V and leaves 0.50 V on the sink units, so with IREF at 0.6 V
  the cascode XMN29 keeps 0.10 V against 0.19 V of vdsat and leaves saturation. The bottom
  units stay saturated, and Iref at 0.6 V is still within 0.019 % of its value at 1.0 V
  (iref bench, fast_hot). The cascode saturates again above about 0.68 V. A lower cascode
  bias would take the 15 mV that the sink units keep above vdsat at slow_cold, so VCN is
  kept, because the virtual ground sits near 1.0 V.

Iref bench of 32 CPU s at tt
  The first iref bench ran the core and one bleed in one deck, with the code as the outer
  sweep of a dc analysis. Every change of code needed a fresh operating point by gmin
  stepping, about 10 s each with the core in the deck, and the bench took 32 CPU s at tt.
  Raising itl2 so that Newton would follow the step took 85 s and fell back on source
  stepping. The bench now runs the core alone for its copy into IBL, and then one bleed at
  each of codes 0, 32 and 63 in one deck, fed that current, with IREF swept from 0.6 to
  1.6 V. Its two ngspice runs take 2.5 and 3.4 CPU s at tt, and the command 8.7 CPU s on the
  shared machine, against about 18 CPU s for ``signoff sim`` of the bench with its own work.

Output stage
------------

Mode switches
  Rout's two branches now end on one node, and one NMOS (XMS1, gate MDB) takes it to VSS. The
  VOUTN divider is switched at its VREG end by a PMOS (XMS2, gate MD), because opening its VSS
  end would put VREG on the ADC's input. A transmission gate (XMS3 and XMS4) joins the
  internal node VO to the VOUTP pin in the analog mode, and in the digital mode it opens and
  XMS5 holds the pin at VSS, so that the ADC's sampling charge stays off the summing node.
  The off-mode pull-downs stay on both pins. A block deck of the output stage (VO held,
  VREG at 2.4 V, no shunt resistors) gives the figures below.

  .. list-table::
     :header-rows: 1

     * - figure
       - slow_cold
       - tt
       - fast_hot
     * - XMS1 on-resistance, -20 / 27 / 85 C (Ohm)
       - 10.2 / 12.5 / 15.6
       - 9.5 / 11.6 / 14.5
       - 8.8 / 10.8 / 13.4
     * - VOUTN lowered by XMS2, -20 / 85 C (mV)
       - 0.030 / 0.045
       - 0.030 / 0.046
       - 0.033 / 0.051
     * - pin switch, VO at 0.4 / 1.0 / 1.6 V, 85 C (kOhm)
       - 1.7 / 3.8 / 5.6
       - 1.6 / 3.2 / 4.8
       - 1.5 / 2.7 / 4.1
     * - leakage into VO in the digital mode, VO at 1.0 V, 85 C (nA)
       - 0.028
       - 0.088
       - 0.295

  At fast_hot and 85 C the leakage is 0.286 nA through XMS1 and 0.009 nA through the pin
  switch, about 0.009 C in the digital mode.

Analog error 0.058 C higher with a 40 um Rout switch
  With XMS1 at 40 um / 0.5 um (40 to 64 Ohm) the sweep bench at tt read an error of
  0.5533 C against 0.4951 C and a slope of 8.0098 against 8.0067 mV/C (extracted core). The
  switch's resistance rises with temperature while rhigh falls, so it adds 0.015 % to Rout
  at -20 C and 0.029 % at 85 C, which is a slope error that the trim leaves. XMS1 is now
  200 um / 0.6 um (9 to 16 Ohm), whose leakage at fast_hot and 85 C is 0.29 nA against
  0.12 nA before. Its gate on VREG adds capacitance to the regulator's output, which lowers
  the regulator's margins by 2 to 6 deg (below). The benches give the figures below against
  the netlist before the switches and Iref were added (extracted core).

  .. list-table::
     :header-rows: 1

     * - figure
       - before
       - after
     * - sweep, tt: err_max_degc
       - 0.4951
       - 0.5142
     * - sweep, tt: slope_mv_per_degc
       - 8.0067
       - 8.0075
     * - sweep, tt: err_two_point_degc
       - 0.4539
       - 0.4557
     * - sweep, tt: average_mv at 37 C
       - 536.02
       - 536.12
     * - chopsettle, slow_cold: settle_us at -20 / 85 C
       - 3.229 / 3.110
       - 3.171 / 3.170
     * - trim, tt: range up / down (C)
       - 8.0191 / 7.7678
       - 8.0195 / 7.7681
     * - regloop: pm_deg at tt / slow_cold / fast_hot
       - 98.4 / 102.3 / 93.4
       - 96.3 / 100.4 / 90.9
     * - regloop: pm_6db_deg
       - 101.7 / 107.5 / 94.3
       - 96.9 / 103.0 / 89.1
     * - regloop_light: pm_deg
       - 92.0 / 98.7 / 83.1
       - 89.0 / 96.5 / 79.1
     * - regloop_light: pm_6db_deg
       - 90.0 / 101.0 / 76.9
       - 84.6 / 96.4 / 70.8

  The chop edges now dip VREG by 60 mV instead of 74 mV at slow_cold and -20 C, because
  XMS1's gate holds VREG as well.

PTAT core and core bias
-----------------------

Start-up leg that sensed VBP left the core off
  The leg let go as soon as VBP dipped, before the cascode biases had formed, and
  the core stayed near zero with VBP at 1.9 V and VBNC at 0.2 V. The leg is now
  gated by VBNC, the last bias to form, through an inverter with a weak PMOS pull-up,
  and pulls VBP down until VBNC is up.

Core stuck with an unconnected bias copy
  The Iptat copy meant for core_bias went to a port that led nowhere inside it. The
  copy now drives VBNC directly, which is the drain of the replica diode.

Legs 24 mV above saturation at slow_cold
  A wide NMOS cascode (W/L of 20) in weak inversion with its 1/5 replica left the legs
  too little drain voltage. The cascode is now 8 um / 2 um and the replica
  1.6 um / 2 um, still 1/5.

No 1/5 PMOS replica fitted both corners
  With a 1/5 diode the mirror sat 5 mV above saturation at slow_cold, or the side-B
  cascode and the Wilson output collapsed at fast_hot. The replica now has the
  cascode's current density and sits under 12 RU at half the core current, which drop
  six times dVbe (0.28 to 0.39 V). That drop becomes the mirror's drain voltage
  whatever the sheet resistance and process. This departs from the plan's 1/5 diode
  on the PMOS side.

Cascoded bias copy out of compliance at fast_hot
  The copy into VBNC kept only 0.18 V across its cascode against 0.46 V of vdsat. That
  copy has no cascode now.

Slow start-up with 80 um / 8 um mirror devices
  VBP carried about 14 pF, and the core was still 16 mV off 15 us after the ramp. The
  mirror devices are 40 um / 8 um, and the core settles within 0.2 mV by 15 us.

Settling of 4.4 to 4.6 us after CHOP1 edges at slow_cold
  The chopsettle bench (fixed 2 pF on VOUTP, settling to 0.8 mV) gave 4.38 us at
  slow_cold and -20 C on the first cut. At each CHOP1 edge the level shifter pulls one
  output down fast and lets the other rise through its weak PMOS, so both leg-source
  switches were off for tens of ns. Inverting the two outputs (chop_driver) gives source
  gates that overlap, but with the 40 um switches the fast gate edges drew their charge
  from VREG (118 mV dip) and injected up to 90 mV into X and Y, and the settling grew to
  4.6 us. The drain switches' PMOS halves, driven by C1 and C1B, were both on during the
  edge and shorted vbn to VBPO, which pulled VBP down by tens of mV. Each kick decays
  with the core loop's own time constant (about 0.6 us, from its 265 kHz crossover) and
  then through Rout and the ADC capacitor. The fix has three parts. The source switches
  are NMOS only and 10 um wide, which cuts their charge by four. The drain switches'
  PMOS halves take S1 and S1B, so both halves of both drain switches are off while the
  sources overlap. At slow_cold and -20 C the new gate is up 5 ns after the edge and the
  old one falls between 6 and 12 ns, so the two overlap for a few ns. The
  worst edge is now 2.8 us (slow_cold, 85 C), and 0 to 2.5 us elsewhere (schematic).
  Faster drain drivers, and drain switches that overlap, both gave longer settling.
  On the extracted core the chopsettle bench gives 3.22 us at slow_cold and -20 C,
  3.11 us at 85 C, 2.85 us at tt and 2.43 us at fast_hot. At the worst edge VREG dips
  76 mV and VBP 74 mV, both back within 200 ns, and VOUTP falls 8.5 mV and recovers
  with a time constant near 0.9 us, the core loop's 255 kHz crossover followed by
  Rout and the ADC capacitor. That leaves 0.78 us of the 4 us, with the source
  switches already make-before-break. A faster core loop needs less gate area on VBP,
  which carries five 320 um2 PMOS devices for the copy ratio's matching, so the
  margin is kept as it is.

Core that stayed off at slow_cold and 85 C
  With the cleaner CHOP1 edges the startup bench read -523 mV at slow_cold and 85 C. The
  core never started, and settle_us still passed, because a dead output settles at
  once. With the core off, leakage floats VBNC to about 0.9 V at ss and 85 C, above the
  1.0 V switching point of the start-up inverter, so the start-up leg stayed off. The
  first cut started there only because its switch edges kicked the core. The inverter
  now switches at 1.34 to 1.41 V over the corners, and the startup bench holds the final
  untrimmed reading within 8 C of the run's temperature (row startup_reading).

Whole circuit
-------------

Reading 8 C low at code 32 on the first join
  R0 had 19 RU and Rout 21 RU, so the bleed current was about 5 % high and the slope
  1.4 % high (a 37 C reading of 471 mV against 536 mV). Rout is now 20.75 RU (20 RU in
  series with three RU in series paralleled by one), which sets 8.0 mV/C, and R0 has
  20 RU. The sweep at tt then trimmed at code 29, which the VOUTN divider now moves
  to code 32 (Trim centre, below).

Resistor mismatch above the plan's budget
  The kit gives rhigh a sheet-resistance sigma of 5 % scaled by area, about 2.3 % for a
  1 um x 8 um unit. Rptat of four such units gave about 27 mV of unchopped output
  sigma, and the four-state spread ratio came out at 0.55 over 12 seeds. The unit RU
  is now rhigh 2 um x 16 um (about 11.4 kOhm, four times the area) and Rptat is four
  strings of four RU. The mismatch bench then gave 57.1 mV for one state and
  20.9 mV for the four-state mean at tt, a ratio of 0.37 over 30 seeds (schematic).
  Rptat has since grown to eight strings of eight RU (Untrimmed spread wider than the
  trim range, below).

Operating points that did not converge
  In the temperature loop of the sweep, ngspice reported singular matrices at the
  internal nodes of the rhigh models, needed gmin stepping at every temperature and
  failed at 30 C, where the transient operating point stopped with a timestep too
  small. A shunt of 1 TOhm from every node to ground (the rshunt option, set for every
  run in the sign-off configuration) lets each operating point converge directly. It
  moves the output by about 0.9 mV at every temperature, which the trim removes. The
  shift comes from the shunts on the many nodes of the 3.6 MOhm bleed divider, not
  from a sensitive node of the circuit: a 10 GOhm shunt lowers that tap by 29 mV.

Trim centre
-----------

Nominal die at code 29 at every corner
  With the VOUTN divider at 72 RU over 20 RU (0.2174 of VREG) the nominal die read
  about 6 mV low at 37 C and code 32, so the trim took it to code 29 at every corner
  and spent 0.75 C of the range before any mismatch. One more RU in the upper leg
  (73 RU over 20 RU, 0.2151 of VREG) lowers VOUTN by about 5.6 mV, three steps. The
  plan's ratio was 0.217; the line sensitivity through VOUTN is now -0.215 mV per mV
  of VREG. The sweep bench read 536.90 mV at 37 C and code 32 at tt (extracted core,
  the first array of 48 and 384 units) and trimmed at code 32.

Nominal die half a step high with the larger array
  With the array of 64 and 512 units (below) the sweep bench read 537.04 mV at tt,
  537.57 mV at slow_cold and 536.21 mV at fast_hot at 37 C and code 32 (extracted
  core), 0.52, 0.79 and 0.11 steps above the 536 mV target, so tt and slow_cold
  trimmed at code 33. An RU of the VOUTN divider moves 5.6 mV or more, too coarse for
  half a step. The DAC now carries half an LSB that is always on: two unit PMOS
  devices in series from its reference, into the sum node beside the switched bits.
  The steps and the range about code 32 do not change. The sweep bench then reads
  536.01 mV and trims at code 32 at tt (extracted core).

Untrimmed spread wider than the trim range
  With the nominal die at code 32, the mismatch bench (30 seeds at tt, extracted core
  with 48 1x and 384 8x units and Rptat of four strings of four RU) gave 21.30 mV of
  sigma for the four-state reading at 37 C. Three sigma is 63.9 mV, while the trim
  bench gives 63.0 mV below code 32 and 65.1 mV above it at tt, so no step is left at
  either end. A DC study at tt and 37 C (20 seeds, the kit's mismatch switched off
  except in one group at a time, decks not kept) split it into the bipolar array
  16.6 mV, Rptat 5.2, bleed 5.0, core MOS devices 4.9, regulator 4.5 and output stage
  2.2 mV. The array now has 64 1x and 512 8x units (24 by 24, with the 1x block of 8
  by 8 at its centre) and Rptat is eight strings of eight RU, which should take the
  array's share to 14.3 mV and Rptat's to 2.6 mV. The extra 144 npn13G2 add about 14 %
  to the CPU time of a whole-circuit transient (44 s against 50 s for one 20 us run
  at tt, extracted). The mismatch bench (30 seeds at tt, extracted core) now gives
  18.08 mV of sigma for the four-state reading and 46.10 mV for one state, and the
  seeds trim at codes 16 to 47. With the offsets of the sweep bench at code 32 and the
  ranges of the trim bench at each corner, three sigma plus the offset leaves 4.3 to
  4.5 steps below code 63 and 4.6 to 5.9 steps above code 0 (design review, case 13).

Layout of the core
------------------

Operating point stalled at fast_hot with a dummy ring
  The plan put a ring of dummies round the bipolar array, 88 npn13G2 in all. Each
  dummy stays in the extracted netlist as a VBIC instance, and signoff's extraction
  writes every npn13G2 without the schematic's selft=0, so every unit ran its
  self-heating network. With the ring, the operating point of the whole circuit at
  fast_hot and 85 C did not converge. Two changes fix it. The dummies are now two rows
  along the array's long sides (48 units), 40 fewer instances in every run.
  ``make extracted`` writes a copy of the extracted netlist with selft=0 put back on
  every npn13G2 (layout/keep_selft.py), which is the netlist that every bench
  simulates. The short ends of the array have no dummies; their
  outer columns are 8x units.

Shorted dummies in every simulated run
  The 48 dummy npn13G2 of the two rows have every terminal on VSS, so they carry no
  current, yet each ran as a VBIC instance in every run of the whole circuit.
  ``make extracted`` now leaves them out of the simulated netlist, as LVS does
  (layout/keep_selft.py). The four states of a sweep run at tt agreed with the full
  netlist within 0.1 uV, and a whole-circuit transient ran about 7 % faster.

Chop lines beside the legs
  The chop lines swing the full VREG rail at every edge, and the leg drains change
  places between vbn and VBPO at every CHOP1 edge. Each channel carries the chop lines
  at its bottom behind a grounded track, and each leg drain between two grounded
  tracks, so that neither couples into the mirror gates or the Rptat taps.

Planted layout fault
  The fault for the drawn core moves the via of one 8x unit beside the 1x block onto
  the 1x stripe, so the array is 65:511 instead of 64:512. The lvs check of
  ``signoff/ptat_core.toml`` must catch it
  (tests/faults/npn_unit_on_small_stripe.patch).

Model, trim procedure and sequencer
-----------------------------------

Model parameter dropped without an error
  ngspice gives an unknown instance parameter of an OSDI model a warning
  ("unrecognized parameter ... ignored") and runs on. A bleed temperature coefficient
  was lost so while the fit was written. The model decks now fail on that warning.

Runs a third longer with the sequencer in the deck
  XSPICE lowers trtol to 1 wherever an A device is placed. A 20 us run of the whole
  circuit at tt and 37 C took 46.4 s against 35.1 s with pulse sources, for samples
  that moved by 0.2 uV. The fragment sets xtrtol=7, which gives 37.7 s.

Sequencer registers unknown after reset in d_cosim
  Icarus sees no edge in a reset that is low from the start, so with no clock edge
  during reset the registers stayed unknown. rst_n now starts high and falls within
  1 ns, and is released at 0.5 us, half a period before a rising clock edge.

Supply bench with no reading at its last level
  The supply and start-up decks stopped at exactly 100 us, on the clock edge that ends
  the last state. sample_valid was still high at the end, so its sample was lost and
  the supply post-processing found no reading at 3.6 V. The decks now run to
  100.05 us, and a run that ends with sample_valid high fails.

Two-point trim worse than one point
  With the second point at 85 C adjusting the gain about 37 C, the two-point error was
  0.96 C against 0.56 C at tt, because the bow is convex and the line through 37 and
  85 C falls 0.63 C below the curve at -20 C. The two points are now the ends of the
  range, -20 and 85 C, read at the code of the 37 C trim, and they set the gain and
  offset of the conversion (Two-point trim, in the datasheet).

Trim procedure that crashed on bad input
  A reading of 1e308 overflowed the rounding, a code read given as 32.0 or True was
  accepted, and the command had no --help. The procedure now checks the range before it
  rounds, takes only whole codes, and gives a clear error and a non-zero exit for each.

Noise of the reading 7 to 19 % high
  The gain of the four-sample mean has a null every 50 kHz, which the 20 points a
  decade of .noise do not resolve. The integration now cuts each interval into steps
  of at most 1 kHz.

Sweep that printed nothing for 12 minutes
  The sweep ran its 13 temperatures in one ngspice process, and signoff sim shows a
  command bench's output only when it ends. Each temperature is now its own process,
  run side by side, and ``make sweep`` follows the run's log and prints each
  temperature as it finishes.

Trim bench that failed on a note inside a line
  In a clean-clone CI run the trim bench failed at fast_hot on the line
  "trim_out 5 0Note: Starting dynamic gmin stepping". ngspice writes its notes to
  stderr, and with both streams in one file a note landed inside an echoed line. The
  trim bench and the model's block decks now read their results from stdout alone and
  look for errors in both.

Trim plot that read a log the bench no longer writes
  When the trim bench became four processes side by side, the datasheet's plot script
  still read the old bench's run.log, so ``make plots`` stopped on a fresh run. It now
  reads the four processes' logs through the bench's own parser.

Configurations run one after the other
  The recipe of ``make signoff`` put only the first configuration's exit-code ``echo``
  in the background, so ``signoff run`` of ptat_core ended before that of betrim
  began. The first configuration and its ``echo`` are now grouped, so both run side
  by side.

Trim bench of 520 to 670 CPU s a corner
  The trim bench ran the whole circuit as an operating point at each of the 64 codes. It
  now runs the 63 steps on the bleed with its output stage, and the whole circuit only at
  codes 0, 32 and 63 for the range. The bleed deck takes what the whole circuit gives at
  code 32: VREG, from a source through 20 Ohm (the regulator's output resistance is 12 to
  21 Ohm at DC over the corners), the core's copy into IBL, and the rest of VOUTP's
  current, which is the sink's current plus that of Rout. The trim pins are driven from
  the VREG source through 1 kOhm. At every corner the bleed deck's range agrees with the
  whole circuit's within 0.001 C, and its output at code 32 lies 0.12 to 0.28 mV above,
  about what the 0.2 mV drop across the 20 Ohm gives. The bench fails when the two differ by more than
  1 mV. It took 91, 102 and 85 CPU s at tt, slow_cold and fast_hot.

Operating points 1 mV off after source stepping
  Run with gminsteps=0, so that a fresh operating point came from source stepping, seed 1
  at tt and 37 C read 1.01 to 1.03 mV higher in states 01 and 11 than the same states
  from gmin stepping, and the points that ngspice had left to its transient fallback were
  off by as much. Tightening reltol to 1e-6 moved nothing, so the error lies in the path
  and not in the tolerance. Gmin stepping and the steps that follow it in a dc sweep agree
  with a fresh gmin-stepped operating point within 0.01 uV, and with the transient form
  of the mismatch bench (below). Every deck of operating points now fails when ngspice
  reports source stepping or a transient operating point.

Model records that lost a pin
  When EN was added, the decks of model.records kept their old instance line, one node
  short, so EN sat at 0 and every later pin moved up by one. The CI benches did not use
  those decks, and ``make model-dies`` next stopped on a singular matrix. The dies now
  get EN from DVDD, and a test holds the instance line to the model's pins.

Mismatch bench slower as operating points than planned
  A fresh operating point of the whole circuit takes about 2,470 Newton iterations (12 to
  23 CPU s on the shared machine). A dc sweep starts each point from the one before,
  which took about 120 iterations where CHOP0 rose, but where CHOP0 fell or CHOP1 changed
  the start never converged and ngspice began afresh. With the four states in Gray order
  in one sweep, 12 of a seed's 16 points began afresh and seed 1 took 202 CPU s. CHOP0
  is now the inner sweep and CHOP1 the outer, so each temperature costs two fresh starts
  and two cheap steps, and skipping the plain Newton attempt with gmin stepped a
  hundredfold trims each fresh start to about 2,000 iterations. Seed 1 then took 117 CPU
  s, against 283 CPU s a seed for the transient form on the same machine that day (two
  seeds, 566 CPU s). The 30 seeds took 3,088 CPU s, 103 s a seed, two at a time.

Mismatch bench as operating points against the transient form
  Seeds 1 and 2 were run both ways on the stacked bleed (tt, extracted core): the
  transient form with ``python3 -m bench.sweep -20 37 85`` and the operating points with
  ``python3 -m bench.mismatch``. Each figure moves as follows (operating points minus
  transient).

  .. list-table::
     :header-rows: 1

     * - figure
       - seed 1
       - seed 2
     * - one_state_mv
       - 448.957 to 448.995 (+0.038)
       - 433.617 to 433.655 (+0.038)
     * - average_mv
       - 526.528 to 526.596 (+0.068)
       - 509.158 to 509.224 (+0.066)
     * - untrimmed_steps
       - -4.736 to -4.702 (+0.034)
       - -13.421 to -13.388 (+0.033)
     * - trim_code
       - 27 in both
       - 19 in both
     * - err_max_degc
       - 0.594 to 0.612 (+0.018)
       - 0.811 to 0.828 (+0.017)
     * - slope_mv_per_degc
       - 7.9945 to 7.9934 (-0.0011)
       - 7.9303 to 7.9293 (-0.0010)
     * - err_two_point_degc
       - 0.4529 to 0.4547 (+0.0018)
       - 0.4498 to 0.4517 (+0.0019)

  The trimmed four-state readings rise by 0.14 mV at -20 C, 0.06 to 0.07 mV at 37 C and
  0.03 mV at 85 C. The transient reads the ADC's capacitor, which is emptied at every
  chop edge and recharges through Rout, so it falls short most where Rout is largest.

Enable input and off mode
-------------------------

ON rose to VDD during the supply ramp
  The first run of the enable bench at tt showed ON at 1.08 V while VDD passed 1 V in
  its 10 us ramp, with EN and DVDD at 0. DOWN follows VDD only through the 11 MOhm
  pull-up, so it lagged by about 0.4 V, and the first inverter's 1 um / 0.5 um PMOS
  pulled ON up. The regulator ran for about a microsecond (VREG 0.64 V, 2.5 uA from
  VDD). A 0.1 pF cmim from VDD to DOWN now holds DOWN near VDD, and the first inverter
  is skewed low (PMOS 0.3 um / 2 um, NMOS 1 um / 0.5 um). A block deck of the enable
  stage gives ON under 30 mV for 1 and 10 us ramps at every corner, where a 1 us ramp
  took ON to VDD before. In the enable bench ON peaks at 0.10 to 0.18 V in the first
  3 us of the ramp, where VDD is too low for any block to start.

Off current still falling 10 us after the ramp
  The capacitor slows DOWN's last approach to VDD through the pull-up, and the VDD
  current falls from 11 to 17 nA 2.5 to 5 us after the ramp to 1 to 3 nA 10 us after
  it. The off current is the mean from 10 to 15 us after the ramp, and the bench
  prints how far it falls across that window (off_drift_na, -0.09 nA at fast_hot and
  85 C, -1.16 nA at slow_cold and -20 C).

Slow turn-off of the regulator when DVDD falls
  With EN high, DOWN rises through the pull-up once DVDD falls, and ON falls within
  about 1.5 us. The regulator's first-cut power-down then let VREG down through a
  0.3 um / 10 um device, and VREG was still at 1.0 to 4.4 mV 20 us after DVDD fell. The
  power-down that replaced it cuts the bias string, pulls the pass gate up and lets a
  weak NMOS pull VREG down. In the CI run of commit 9dfb717 (extracted core) the run ends
  12 us after DVDD falls, and the VDD current over its last 5 us is 7.0 to 16.2 nA at
  85 C and 8.6 to 18.1 nA at -20 C, still falling by 5.4 to 12.8 nA across the window
  (dvdd_off_drift_na), with VREG at 2.3 to 12.6 mV. The window is kept short to save
  CPU time, so dvdd_off_na reads the current on its way down, above where it settles.

VREG of 0.2 V early in the supply ramp
  While VDD is below about 0.9 V the pass gate is not yet pulled up, and VREG reaches
  0.16 to 0.22 V in the first 3 us of the ramp with EN at 0. Nothing on VREG starts at
  that level, and VREG is back under 0.2 mV within 2.5 us of the end of the ramp.

Readout logic
-------------

Conversion 38 counts high in the testbench's first cut
  The first modulator model integrated continuously between events, and on SDRST
  falling it added the input over the whole time since its last event, which lay in
  the reset. The first conversion at Iin / Iref = 0.41 read 64 of 64 and the others
  up to 5 counts high, while the readout counted the model's decisions exactly. SDRST
  now sets the charge to zero, and the model adds one period's charge at each SDCLK
  edge.

Counts 1.5 above Nc x Iin / Iref with BS 700 ns late
  The same model steered Iref from the delayed BS pin, so the feedback lagged each
  decision by the pin's delay and the residue at the end grew by Iref times that
  delay. The steering now follows the decision at once and only the pin is late,
  which is the delay that the readout has to tolerate. Every count is then within
  one of Nc x Iin / Iref at 40 and 700 ns.

Late BS read on the falling edge passed the testbench
  The late case first ran BS 450 ns late, under half a period, where a readout that
  reads BS on the falling edge of clk counts the same decisions. At 700 ns such a
  readout misses the last decision, which was 0 at the two inputs then run, so it
  still passed. The late case now runs at six inputs at Nc = 64 and one at 1024,
  and that readout fails it.

SDCLK read high on the falling edge of clk
  The testbench's checks ran on the falling edge of clk and read SDCLK before the
  gate's output had followed clk. They now run 100 ns after the falling edge.

Enum assigned through a conditional operator
  Icarus 13 refuses ``phase <= awake ? HOLD : WAIT`` without a cast. The readout
  uses an if and an else.

CI time
-------

CI over its bound of 10,000 CPU seconds
  With the off mode, the loop repairs and the mismatch and trim benches as operating
  points, ``.ci/run`` on a clean clone used 13,345 CPU s (commit 2a6182d). A second
  attempt left the core's shorted dummies out of the simulated netlist (above), ran a
  command bench's processes two at a time, ended the start-up run at 60 us and the
  enable run 12 us after DVDD falls, and gave chopsettle a 5 ns step with at most 20
  ns, for 12,744 CPU s (commit 9dfb717, 1,968 s wall). A third attempt runs the enable
  deck and the whole-circuit decks that share the testbench pins (sweep, mismatch,
  trim, model, supply, start-up and idd) under KLU, and the sweep in CI at seven
  temperatures (-20, 0, 20, 37, 50, 70 and 85 C) with the 13 temperatures kept as a
  record (``make sweep-full``), for 9,197 CPU s (commit add3fef, 1,475 s wall).

  KLU gave the same sweep samples within 1 uV and figures of the enable, mismatch
  (seed 1) and model benches at tt within 0.1 %, and cut a run by 20 % (sweep), 11 %
  (enable and the mismatch's operating points) and 8 % (start-up). Under KLU the block
  decks (regloop, regloop_light, bleedloop and the model's fits) found no operating
  point, so they keep the sparse solver. The sweep's error curve is smooth and largest
  at its ends. At tt the seven temperatures give the same error (0.4951 C), a slope
  0.002 mV/C lower and a two-point error 0.001 C lower than the 13.

  Each bench was then run alone at each corner on commit add3fef's netlists (``signoff
  sim``, four benches at a time on eight cores). CPU seconds, user and sys, summed over
  the corners that CI runs:

  .. list-table::
     :header-rows: 1

     * - bench
       - tt
       - slow_cold
       - fast_hot
       - in CI
     * - sweep (seven temperatures)
       - 362
       - 358
       - 404
       - 1,123
     * - mismatch (two seeds timed, 30 in CI)
       - 189
       -
       -
       - about 2,840
     * - enable
       - 275
       - 265
       - 305
       - 845
     * - startup
       - 189
       - 195
       - 224
       - 608
     * - model
       - 190
       - 178
       - 191
       - 559
     * - supply
       - 172
       - 167
       - 192
       - 531
     * - chopsettle (ptat_core)
       - 69
       - 100
       - 80
       - 248
     * - trim
       - 57
       - 70
       - 58
       - 184
     * - coreloop
       - 54
       - 63
       - 60
       - 177
     * - regloop and bleedloop (with the rsil crossing)
       - 83
       - 80
       - 89
       - about 170
     * - regloop_light
       - 35
       - 31
       - 33
       - 99
     * - model_fit
       - 29
       - 34
       - 32
       - 95
     * - psr
       - 28
       - 24
       - 30
       - 82
     * - flow, idd, seq
       - 159
       -
       -
       - 159

  The timed runs of regloop and bleedloop also ran the rsil row at their corner, so
  CI's share is about half of each plus the fast_hot crossing. The planted faults rerun
  their rows: the latched EN takes the enable bench at 85 C at three corners (about
  420 s), and the others model_fit, regloop and seq. The rest of CI's 9,197 s is the
  layout, its checks and extraction, the builds, pytest and signoff itself.

  What did not help: the sweep with a 200 ns largest step (7 % faster), a slower
  sequencer clock, the four chop states as one path of small steps in a dc sweep
  (three fresh starts instead of two, 6,102 Newton iterations against 4,238), a dc
  sweep of temperature (each step costs about 1 s of model setup, so 36 points took
  45 s against 9 s for a fresh operating point), source stepping or the transient
  operating point (a singular matrix at an rhigh internal node), and gmin stepped
  thirtyfold (9 % fewer iterations).

Supply bench of 188 to 226 CPU s a corner
  The supply bench ran the whole circuit for 100 us with the sequencer and the ADC load,
  and read its figures from the ADC's capacitors. Both figures are DC quantities, so the
  bench (``python3 -m bench.supply``) now takes them from operating points of the whole
  circuit at code 32 and 37 C, each chop state at each supply level, with the supply fed
  through 10 Ohm and 1 nH as before. The 16 points form one dc sweep, in which each point
  starts from the one before. The supply climbs from 2.7 to 3.6 V with CHOP0 low, CHOP0
  rises at 3.6 V and the supply falls back, once for each level of CHOP1. The 0.3 V steps
  and the CHOP0 rise converge from the point before, so only the first point and the
  change of CHOP1 start afresh, and ngspice began gmin stepping twice in each run. The
  bench fails when a level shifter's output lies more than 5 % of VREG from its rail, or
  when ngspice reports source stepping or a transient operating point. Every latch was
  at its rail in every run.

  Both forms were run one corner at a time with ``signoff sim -j 1 signoff/betrim.toml
  supply --corner CORNER`` (extracted core), the transient on commit dde11e7 and the
  operating points on commit 08d3ab4, on the shared machine on the same day. CPU seconds
  are user and sys of the whole command.

  .. list-table::
     :header-rows: 1

     * - corner
       - line_mv
       - vreg_change_mv
       - CPU s
     * - tt
       - 0.396384 to 0.396826
       - 0.521650 to 0.521633
       - 188.5 to 40.6
     * - slow_cold
       - 0.370791 to 0.372118
       - 0.489088 to 0.489068
       - 221.2 to 39.4
     * - fast_hot
       - 0.436841 to 0.436917
       - 0.574352 to 0.574343
       - 226.2 to 41.1

  The readings at each level, transient to operating points, in mV:

  .. list-table::
     :header-rows: 1

     * - corner
       - out_27_mv
       - out_30_mv
       - out_33_mv
       - out_36_mv
     * - tt
       - 536.230 to 536.260
       - 536.121 to 536.151
       - 536.002 to 536.032
       - 535.834 to 535.863
     * - slow_cold
       - 536.655 to 536.959
       - 536.550 to 536.854
       - 536.438 to 536.741
       - 536.284 to 536.586
     * - fast_hot
       - 535.671 to 535.666
       - 535.554 to 535.550
       - 535.423 to 535.419
       - 535.234 to 535.229

  line_mv agrees within 1.3 uV and vreg_change_mv within 0.02 uV at every corner. The
  readings rise by 0.03 mV at tt and 0.30 mV at slow_cold, the same at every level. The
  slow_cold transient was rerun by hand with VOUTP and VOUTN written too. The output is
  emptied at each chop edge and recharges the 2 pF capacitor with a time constant of
  about 0.63 us, so it still rises 1.2 mV over the last microsecond of a state, and the
  sample falls 0.30 mV short of the operating point at every level. The shortfall is
  common to the four levels, so line_mv does not see it, and out_27_mv to out_36_mv are
  now the settled output. CI runs the bench at three corners, so it now takes about 121
  CPU s in place of 636.

Digital mode at 13 CPU s a simulated microsecond
  The plan took the whole circuit at about 2.3 CPU s a simulated microsecond in the
  digital mode. A first run at tt with a first modulator joined to the macro took 890
  CPU s for the 68.5 us of bench/idd_digital.sp (72.2 uA, under the 80 uA of its row),
  about 13 CPU s a microsecond. The digital bench from EN low (139 us, of which 68 us
  are the wake with the integrator in reset) took 1,069 CPU s at tt, so three corners
  would take about a third of CI's bound. That run met both of its rows at tt: count 35
  against 35.098 expected from Inet = 4.5515 uA and Iref = 8.2994 uA (count_error
  -0.098), a reading 0.75 C low by the nominal transfer, and 0.006 count from the
  worst chop edge (schematic blocks, extracted core). With an earlier draft of the modulator the first 10 us of the digital
  bench, the integrator still in reset, took 40 s of transient with about 150 time
  points a microsecond and one point in five rejected, so the time step is set inside
  the modulator even before it is clocked. We left the modulator
  out of the macro and the two benches out of CI until both the modulator and its cost
  are settled (``signoff/pending``).

CI at 10,045 CPU s with the readout, Iref and the mode switches
  ``.ci/run`` on a clean clone of commit 9fb2259 with an empty HOME passed (SIGNOFF
  PASS for both configurations, spec 42 of 42 and faults 5 of 5 for betrim) in 2,020 s
  and 9,967 s user with 78 s sys, 10,045 CPU s, 45 s over the bound. One simulation of
  another worker ran beside it for most of the run. Against the run of add3fef (9,197)
  the supply bench saved about 515 s, and the flow of readout and sequencer (about 73 s
  more), the iref bench, the readout bench and its fault, the mode shifter in every
  whole-circuit run and the shared machine took it back. The bound is still listed in
  ``signoff/pending`` (ci_time).

Changes to the plan
-------------------

- Dummies in two rows along the array's long sides instead of a ring, and selft=0
  put back on the extracted netlist (Layout of the core, above).
- A block of its own, chop_driver, inverts the level shifters' CHOP1 outputs so that
  the leg-source switches are make-before-break (Settling of 4.4 to 4.6 us after
  CHOP1 edges at slow_cold, above).
- The VOUTN divider is 0.2151 of VREG, not 0.217 (Trim centre, above).
- The trim DAC carries one LSB that is always on, so that the nominal die reads code 32
  at tt (Nominal die half a step high with the larger array, and Nominal die 1.3 steps
  high and DAC step 4 % low after stacking, above). Its reference diode has 39 units.
- The bipolar array has 64 1x and 512 8x units instead of 48 and 384, and Rptat
  has 64 RU of area instead of 16, so that three sigma of the untrimmed reading fits
  the trim range (Untrimmed spread wider than the trim range, above).
- The bleed's OTA, fold and sink are sized for matching rather than for the smallest
  area (Untrimmed spread dominated by the bleed's MOS mismatch, above), and its
  dominant capacitor is 1.9 pF.
- The two-point trim reads the part at -20 and 85 C and sets the gain and offset of
  the conversion, with the code of the 37 C trim kept (Two-point trim worse than one
  point, above).
- The sequencer's en low holds CHOP at 00 with its counters cleared, and settle is
  read in the first cycle of each state. The benches release rst_n at 0.5 us and
  clock it at every whole microsecond, so the chop edges fall at 5, 10 and 15 us.
- The trim procedure can be run a second time on readings taken at the codes it
  wrote, which moves a die by at most one code. This covers a DAC step up to 2.057 mV
  against the procedure's 2.0 mV.
- The regulator's Miller zero resistor is rhigh, like its bias string, rather than
  rsil (Loop gain level with 0 dB at fast_hot with rsil at its high extreme, above).
- The regulator has two more ports, ON and ONB, from the VDD domain. ON low cuts the
  bias string and the tail, pulls the pass gate to VDD and lets a weak NMOS pull
  VREG to VSS. A deck of the regulator with the sensor, since folded into the enable
  bench, gave 0.35, 0.16 and 1.65 nA from VDD at tt, slow_cold and fast_hot at 85 C
  with the sensor on VREG. After ON rises, VREG is within 1 % in 0.6 to 1.6 us and
  the output within 1 C in 10 to 16 us (CHOP 00).
- The EN stage has a 0.1 pF capacitor from VDD to DOWN and a first inverter skewed
  low (ON rose to VDD during the supply ramp, above).
- The sequencer's en is held high through 1 kOhm in its fragment, so that the enable
  bench drives it from EN and the sequencer steps from EN rising.
