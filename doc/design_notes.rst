Design notes
============

Each note gives a failure met while designing, its cause and the fix. Figures are
from schematic simulation at the corner named.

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
