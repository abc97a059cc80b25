Readout logic
=============

The readout (rtl/readout.sv, sg13g2_stdcell at 1.2 V) runs Betrim's modes from the
chip's logic. It passes EN and MODE to the macro, holds the modulator's integrator in
reset with SDRST, clocks it with SDCLK for exactly Nc periods and counts the ones of
BS. It contains the sequencer of the analog mode, which it drives in both modes.

In the analog mode the sequencer runs exactly as it did when driven straight from EN,
with the same settle count, and there is no wake count. The testbench compares the
readout's CHOP, sample_valid and avg_valid with a second sequencer driven from EN in
every cycle of the analog mode.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Signal
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz, the clock of the analog mode's timing and of SDCLK
   * - rst_n
     - in
     - asynchronous reset, clears every register and the count
   * - en
     - in
     - passed to the EN pin; low aborts a conversion
   * - mode
     - in
     - passed to the MODE pin; 1 selects the digital mode
   * - osr[3:0]
     - in
     - conversion length, Nc = 64 x 2^osr (table below), read when a conversion starts
   * - settle[11:0]
     - in
     - the sequencer's settle count in the analog mode, 4 in the benches
   * - start
     - in
     - a conversion starts on a clock edge that sees it high while idle in the digital mode
   * - bs
     - in
     - the BS pin
   * - macro_en
     - out
     - to the EN pin, equal to en
   * - macro_mode
     - out
     - to the MODE pin, equal to mode
   * - sdclk
     - out
     - to the SDCLK pin, clk gated, Nc rising edges for each conversion and none otherwise
   * - sdrst
     - out
     - to the SDRST pin, low only while a conversion counts
   * - chop[1:0]
     - out
     - to the CHOP pins, stepped 00, 01, 11, 10 by the sequencer
   * - count[16:0]
     - out
     - ones among the Nc decisions of the last finished conversion
   * - done
     - out
     - high for one cycle when count takes a new value
   * - busy
     - out
     - high from the edge that accepts start to the edge of done, or to an abort
   * - sample_valid
     - out
     - the sequencer's flag in the analog mode, held low while mode is 1
   * - avg_valid
     - out
     - the sequencer's flag in the analog mode, held low while mode is 1

The output names differ from the pin names (EN and en would differ only in case),
and the d_cosim fragment bench/readout.spice maps them to nodes en_src, mode_src,
sdclk_src, sdrst_src, chop0_src and chop1_src at DVDD levels.

Conversion lengths
------------------

Every accepted length is a whole number of chop cycles, so each conversion holds the
four chop states for equal times.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 40

   * - osr
     - Nc
     - SDCLK periods per chop state
     - conversion at 1 MHz
   * - 0
     - 64
     - 16
     - 64 µs, the test setting
   * - 4 to 10
     - 1024 to 65536
     - 256
     - 1.02 to 65.5 ms (8 gives 2^14 in 16.4 ms)
   * - 1 to 3, 11 to 15
     - refused
     -
     - start is ignored and busy stays low

Timing
------

Cycles below are counted in rising edges of clk. SDCLK is clk through an AND gate
whose enable is a flip-flop on the falling edge, so its rising edges coincide with
those of clk, it is high for half a period, and it has no runt pulse when the gate
opens or closes. The modulator latches BS on the SDCLK edge, and the readout reads it
on the next rising edge of clk, a whole period later, so an SDCLK-to-BS delay of up
to nearly a microsecond is tolerated.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - edge
     - event
   * - A
     - start is accepted while awake: busy rises, osr is read, SDRST stays high
   * - A + 4
     - SDRST falls and the sequencer starts in state 00
   * - A + 5 to A + 4 + Nc
     - SDCLK edges 1 to Nc; each edge after the first counts the decision of the one before
   * - A + 4 + k x interval
     - the chop state steps, on SDCLK edge k x interval; it is back at 00 on the last edge
   * - A + 5 + Nc
     - the last decision is counted, count takes its value, done is high for one cycle,
       busy falls and SDRST rises

The first period after SDRST falls starts from BS = 0, since the modulator clears BS
while SDRST is high, and exactly Nc decisions are counted. A conversion at the test
setting takes 69 cycles from the accepting edge.

In the digital mode a wake count runs for 64 clock periods from the first clock edge
that sees EN and MODE both high, and again after every change into the digital mode.
It holds SDRST high and the chop state at 00. A start during the wake is accepted at
once (busy rises) and waits for it, so SDRST falls 68 cycles after that first edge,
at least 68 µs after EN or MODE rose.

Sequences
---------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - event
     - result
   * - start while busy
     - ignored
   * - start with EN low or in the analog mode
     - ignored
   * - osr changed during a conversion
     - no effect, the code was read at start
   * - start held high
     - conversions back to back, each accepted on the edge after done
   * - EN falls, or MODE changes, during the wake, hold or count of a conversion
     - abort on the next edge: busy falls, done is not asserted, count keeps its last
       value, SDRST rises and no further SDCLK edge comes
   * - a change into the digital mode
     - the wake count runs again before any conversion
   * - a change into the analog mode
     - the sequencer restarts in state 00 one cycle later than on EN rising, and
       avg_valid comes with the fourth new sample
   * - rst_n low
     - every register is cleared, count reads 0 and the wake starts afresh

Verification
------------

The readout bench (python3 -m bench.readout) builds and runs two Icarus testbenches.
bench/readout_tb.sv places the readout around a behavioural first-order modulator
(each SDCLK edge adds Iin, less Iref when the last decision was 1, and decides on the
sign, with BS on the pin 40 or 700 ns later). It checks the count against the model's
own decisions exactly and against Nc x Iin / Iref within one count, each SDCLK period
and the first one after SDRST falls, the chop interval and order, the wake, done,
busy, every sequence above and the analog mode against a sequencer alone.
bench/readout_reset_tb.sv moves every input at random for 40,000 cycles with reset
pulses and counts unknown outputs at both clock phases.

.. list-table::
   :header-rows: 1
   :widths: 20 24 18 38

   * - Nc
     - Iin / Iref
     - count
     - Nc x Iin / Iref
   * - 64
     - 0.02, 0.27, 0.32
     - 2, 18, 21
     - 1.28, 17.28, 20.48
   * - 64
     - 0.55, 0.77, 0.98
     - 36, 50, 63
     - 35.20, 49.28, 62.72
   * - 1024
     - 0.32, 0.55, 0.83
     - 328, 564, 850
     - 327.68, 563.20, 849.92
   * - 2048 to 65536
     - 0.61
     - 1250 to 39977
     - 1249.28 to 39976.96

The counts are the same with BS 700 ns late. The readout and the sequencer go through
the kit's stock OpenROAD flow together (python3 -m flow.run_flow, readout as the
top). The routed block has no violation and closes at 20 ns with 4.64 ns of setup
slack and 0.18 ns of hold slack over the slow and fast corners with a 5 % derate.
The run took 170.8 CPU seconds.
