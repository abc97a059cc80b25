Design notes
============

Each note gives a failure met while designing, its cause and the fix. Every figure
is from schematic simulation at the corner named. Figures of a single block come from
block decks run while that block was designed, which are not kept in the repository.
Figures of the whole circuit name the bench of ``signoff/betrim.toml`` that made them.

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

Whole circuit
-------------

Reading 8 C low at code 32 on the first join
  R0 had 19 RU and Rout 21 RU, so the bleed current was about 5 % high and the slope
  1.4 % high (a 37 C reading of 471 mV against 536 mV). Rout is now 20.75 RU (20 RU in
  series with three RU in series paralleled by one), which sets 8.0 mV/C, and R0 has
  20 RU. The sweep at tt then trims at code 29.

Resistor mismatch above the plan's budget
  The kit gives rhigh a sheet-resistance sigma of 5 % scaled by area, about 2.3 % for a
  1 um x 8 um unit. Rptat of four such units gave about 27 mV of unchopped output
  sigma, and the four-state spread ratio came out at 0.55 over 12 seeds. The unit RU
  is now rhigh 2 um x 16 um (about 11.4 kOhm, four times the area) and Rptat is four
  strings of four RU. The mismatch bench then gives 57.1 mV for one state and
  20.9 mV for the four-state mean at tt, a ratio of 0.37 over 30 seeds.

Operating points that did not converge
  In the temperature loop of the sweep, ngspice reported singular matrices at the
  internal nodes of the rhigh models, needed gmin stepping at every temperature and
  failed at 30 C, where the transient operating point stopped with a timestep too
  small. A shunt of 1 TOhm from every node to ground (the rshunt option, set for every
  run in the sign-off configuration) lets each operating point converge directly. It
  moves the output by about 0.9 mV at every temperature, which the trim removes. The
  shift comes from the shunts on the many nodes of the 3.6 MOhm bleed divider, not
  from a sensitive node of the circuit: a 10 GOhm shunt lowers that tap by 29 mV.
