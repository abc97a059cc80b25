Betrim datasheet
================

Betrim is a trimmed analog temperature sensor for IHP SG13G2. It gives an ADC a
differential voltage that rises by 8.0 mV/°C from -20 to 85 °C, reads within ±2.0 °C
after one production trim at 37 °C, and runs from a 2.7 to 3.6 V supply.

Design
------

A PTAT current from an 8:1 npn13G2 pair (64 1x and 512 8x units in a common-centroid
array) is set by a floating cascode mirror and copied twice into an output resistor
Rout. A bleed current that depends only on a resistor ratio and the regulated rail is
taken away from it, so the output starts at 80 mV at -20 °C:

.. code-block:: text

   VOUTP - VOUTN = 8.0 mV/°C x (T + 30 °C)
   VOUTP         = Rout x (2 Iptat - Ibleed)
   Iptat         = nf(T) x (kT/q) x ln 8 / Rptat
   Ibleed        = RA/(RA + RB) x VREG / R0 x (1 + (code - 32) x lsb)
   VOUTN         = 20/93 x VREG

Chop switches exchange the two PMOS mirror devices (CHOP0) and the two floating
cascode legs (CHOP1). The ADC reads the four states and takes their mean, which
cancels the mirror and leg mismatch to first order. A PMOS regulator with a two-stage
Miller-compensated error amplifier makes VREG = 2.4 V from a 1.2 V bandgap reference,
and a 6-bit DAC on the bleed current trims the offset in 0.25 °C steps. Every
resistor that sets a ratio is built from one rhigh unit (RU, 2 x 16 µm), so slope
and offset depend on ratios, nf x ln 8 and VREF. The PTAT core is drawn
(234.4 x 336.9 µm), and every transistor figure below simulates its extracted
netlist (capacitance only) with the other blocks as schematic. A figure given with
its bench comes from the ``.ci/run`` of commit add3fef on a clean clone, and a record
names its make target and the commit it was made on.

A small sequencer in the chip's 1.2 V logic steps the chop states and tells the ADC
when to sample, and a Python procedure maps one reading at 37 °C to the trim code.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - analog supply
   * - VSS
     - ground
     - 0 V
     - ground and npn13G2 substrate
   * - DVDD
     - supply
     - 1.2 V ±10 %
     - logic level of CHOP and TRIM, feeds the level shifters' inputs only
   * - VREF
     - input
     - 1.2 V
     - bandgap reference, drives gates only
   * - EN
     - input
     - DVDD logic
     - 1 turns the macro on, 0 or DVDD down turns it off, 4.4 MΩ pull-down
   * - CHOP[1:0]
     - input
     - DVDD logic
     - chop state, stepped 00, 01, 11, 10 by the sequencer
   * - TRIM[5:0]
     - input
     - DVDD logic
     - offset trim, 32 nominal, a higher code lowers the output
   * - VOUTP
     - output
     - 0.6 to 1.45 V
     - sensor output into the ADC's 2 pF sampling capacitor
   * - VOUTN
     - output
     - 0.52 V
     - 0.2151 of VREG for the ADC's negative input, 189 kΩ source

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Benches
   * - Supply VDD
     - 2.7 to 3.6 V
     - through 10 Ω and 1 nH
   * - Logic supply DVDD
     - 1.08 to 1.32 V
     - through 100 Ω
   * - Reference VREF
     - 1.2 V
     - through 10 kΩ
   * - Temperature
     - -20 to 85 °C
     -
   * - ADC load on each output
     - 2 pF, emptied at each chop edge
     -
   * - Sequencer clock
     - 1 MHz, settle = 4
     - 5 µs a state

The three corners of sign-off are tt (typical, 3.0 V, 27 °C), slow_cold (ss with
resistors, capacitors and bipolars at wcs, 2.7 V, -20 °C) and fast_hot (ff at bcs,
3.6 V, 85 °C). Benches that need both ends of the temperature range run at -20 and
85 °C at every corner.

Transfer
--------

The reading is the four-state average of VOUTP - VOUTN on the ADC's capacitors, in
degrees as (VOUTP - VOUTN) / 8.0 mV - 30. The nominal output is 80 mV at -20 °C,
536 mV at 37 °C and 920 mV at 85 °C. The npn13G2's emission coefficient rises with
temperature, so the transfer keeps a convex bow of 0.4 to 0.6 °C after the one-point
trim, which the model carries as nf(T).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Reading at 37 °C and code 32 (mV)
     - 536.02
     - 536.59
     - 535.11
   * - Code of the 37 °C trim
     - 32
     - 32
     - 32
   * - Slope, -20 to 85 °C (mV/°C)
     - 8.007
     - 8.010
     - 8.006
   * - Error after the one-point trim (°C)
     - 0.50
     - 0.59
     - 0.38
   * - Error after the two-point trim (°C)
     - 0.45
     - 0.45
     - 0.46

These figures are from the sweep bench of ``make test`` (``signoff run
signoff/betrim.toml``, extracted core) in the ``.ci/run`` of commit add3fef, which
steps the four states with the sequencer at seven temperatures from -20 to 85 °C.
The record at 13 temperatures (``make sweep-full``, same netlists, run on the same
commit) gives the same errors, slopes of 8.009, 8.012 and 8.008 mV/°C and two-point
errors of 0.455, 0.455 and 0.460 °C. The model, fitted at each corner from block
runs (model_fit), gives slopes of 8.006, 8.006 and 8.006 mV/°C and errors of 0.49,
0.60 and 0.38 °C in 1 °C steps (``make model-transfer``, same commit).

.. image:: plots/error_corners.png

One die of the mismatch record (``make die``, sample 1 at tt, extracted core, commit
add3fef) shows how far a single state can lie from the average while the average
stays on the line. This die trims to code 39 and keeps 0.50 °C.

.. image:: plots/four_state_curves.png

Single-state window
~~~~~~~~~~~~~~~~~~~

Over the 30 seeds of the mismatch bench (tt, extracted core, CI run of commit
add3fef), a single chop state lies up to 89.4 mV from the four-state average at -20,
37 and 85 °C after trim, and state 00 lies 40.6 mV (one sigma) from the average at
37 °C before trim. The ADC's
differential input range must therefore accept each state from about -40 mV at
-20 °C to about 1.04 V at 85 °C (three sigma about the nominal 80 and 920 mV). VOUTP
then stays above 0.48 V, where the bleed sink still has its compliance.

Trim coverage
~~~~~~~~~~~~~

The 30 seeds read 533.2 mV on average at 37 °C and code 32, with 17.98 mV of sigma,
and need codes 13 to 49. The trim range from code 32 is 8.02 °C up and 7.77 °C down
at tt and 8.01 and 7.76 °C at slow_cold (trim bench), so a die is covered while its
untrimmed reading lies within 3.4 sigma below the mean and 3.6 sigma above it, which
is 99.95 % of dies for a normal spread. The seeds are run at tt only, and the other corners are taken to have the
same spread about their own offset. None of 300 model dies drawn from the seeds'
joint spread of offset and slope falls outside the range (``make model-dies``, codes
9 to 60, commit add3fef).

Start-up
~~~~~~~~

From a 10 µs ramp of VDD and VREF, the first reading flagged by avg_valid comes at
20 µs, and the reading settles within 1 °C of its final value by 35 to 45 µs
(startup bench, -20 and 85 °C at every corner, extracted core).

.. image:: plots/startup.png

Trim procedure
--------------

Each die is read once at 37 °C, in a bath whose temperature is measured, with
TRIM = 32 and the sequencer running. The reading is the mean of four chop states in
volts. The code that brings the die to the nominal output at the bath temperature is

.. code-block:: text

   code = code_read + round((reading - 8.0 mV/°C x (bath + 30 °C)) / 2.0 mV)

where a reading exactly half a step between two codes takes the higher one. The
procedure takes a file of readings and writes the codes:

.. code-block:: text

   python3 -m trim --bath 37.05 readings.csv -o codes.csv

The readings file is CSV with the header ``die,code_read`` and one or both of
``reading_mv`` (the analog mode) and ``count`` (the digital mode), with an optional
``bath_degc`` column for a bath temperature on each row. A file that begins with a
UTF-8 byte-order mark, as spreadsheet exports write it, is read. The codes go out as
``die,mode,code``, one row for each mode read, because each mode keeps its own code.
A row is refused, and named on stderr with its line and die, when a field is missing,
a value is not a number, the code read is not a whole number from 0 to 63, the die
was already read, the bath lies more than 2 °C from 37 °C, or the code lands outside
0 to 63. Every good row is still written, and the exit status is 1 when a row was
refused and 2 when the file cannot be used.

In the digital mode the reading is the count D of Nc periods, given with ``--nc``,
and the nominal transfer is

.. code-block:: text

   T = 240 °C x D / Nc - 95 °C

so one code moves the reading by 0.25 °C in either mode. A count that is negative,
above Nc or not a whole number is refused, and so is an Nc outside 64 to 65,536.
At Nc = 2^14 one count is 0.0146 °C, a seventeenth of a step.

.. code-block:: text

   python3 -m trim --bath 37.05 --nc 16384 readings.csv -o codes.csv

The nominal DAC's step is 2.000 to 2.007 mV over the corners (trim bench), against
the procedure's 2.0 mV. The nominal DAC therefore leaves a die trimmed 32 codes from
code 32 at most 1.2 mV (0.15 °C) from the nominal output, which is half a step and
0.2 mV of step error. Each die's own DAC mismatch adds to this residual. Running the
procedure again on readings taken at the codes it wrote moves a die by at most one
code.

.. image:: plots/trim_transfer.png

Two-point trim
~~~~~~~~~~~~~~

Where a second bath is available, the die is read at -20 and 85 °C at the code of its
37 °C trim, and the two readings set the gain and offset of the conversion from
volts to degrees in the reader. The DAC code is not changed. The ends of the range
are chosen because the bow that the one-point trim leaves is convex (+0.41 °C at
-20 °C, 0 near 30 °C, +0.50 °C at 85 °C at tt): a line through 37 and 85 °C would
leave the bow's whole curvature at -20 °C, while a line through the two ends spreads
it over the range. The ends also take out each die's own slope error, which the
one-point trim cannot. The two-point error is 0.45 to 0.46 °C at the three corners
against 0.38 to 0.59 °C after one point (sweep), and 0.47 °C worst over the 30
trimmed seeds against 1.51 °C (mismatch). Points inside the range would suit the
nominal die better, but the mismatch bench reads each seed only at -20, 37 and
85 °C, so the ends are the points that its seeds can show.

ADC timing
----------

The sequencer (rtl/sequencer.sv, sg13g2_stdcell at 1.2 V) drives CHOP[1:0] and
flags the ADC's samples.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Signal
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz in the benches, closed at 20 ns
   * - rst_n
     - in
     - asynchronous reset, acts as en low
   * - en
     - in
     - low holds CHOP at 00 with the counters cleared and both flags low
   * - settle[11:0]
     - in
     - a state lasts settle + 1 cycles, 4 in the benches
   * - chop[1:0]
     - out
     - 00, 01, 11, 10 and again, to the CHOP pins
   * - state[1:0]
     - out
     - index of the state, 0 to 3
   * - sample_valid
     - out
     - high in the last cycle of each state
   * - avg_valid
     - out
     - high with sample_valid once four states have been sampled since reset or
       since en rose

The ADC empties its sampling capacitors at each chop edge, connects them 20 ns
later, and samples at the clock edge that ends a cycle flagged by sample_valid (the
benches sample 15 ns ahead of it). Where avg_valid comes with the sample, the
reading is the mean of the latest four samples, so every reading holds four
different chop states. The cycle in which en is first high is the first cycle of
state 00, and settle is read in the first cycle of each state, so a change takes
effect at the next state. With settle = 0 each state lasts one cycle and
sample_valid stays high, so an ADC must read it at the clock edge rather than from
its falling edge. The flags come from the state counter through gates, so they are
meant to be read synchronously with clk.

The kit's stock OpenROAD flow places and routes the readout with the sequencer inside
on sg13g2_stdcell with no routing violation, and closes it at 20 ns with 4.64 ns of
setup slack and 0.18 ns of hold slack over the slow and fast corners with a 5 % derate
(flow bench, CI run of commit 9fb2259). The sequencer alone had 10.04 and 0.19 ns
(CI run of commit add3fef).
The self-checking bench runs it through d_cosim in ngspice around the model, with
the ADC's capacitors, and finds each flagged reading within 0.06 mV of the model's
own four-state mean (seq bench, nine readings). A reset test in Icarus finds no
unknown output after reset.

Supply and noise
----------------

The output moves 0.37 to 0.44 mV over a 2.7 to 3.6 V supply at 37 °C and VREG
0.49 to 0.57 mV (supply bench, four states at each level, CI run of commit add3fef). The model gives 0.37 to
0.45 mV (``make model-supply``, commit add3fef). Supply rejection from VDD to the output is 31.2 to
37.4 dB at 100 kHz (psr bench, CHOP 00, 37 °C), with its lowest point of about
30.2 dB near 140 kHz at slow_cold. The supply current is 52.3 µA at tt, 3.0 V and
27 °C (idd bench).

.. image:: plots/supply_rejection.png

ngspice has no periodic noise analysis, so the noise is an estimate from .noise at
CHOP 00 (``make noise``, tt, 27 °C, extracted core, commit add3fef). The spectrum of VOUTP - VOUTN
with the ADC's 2 pF on both outputs, integrated from 1 Hz to 100 MHz, gives 0.94 mV
rms on one sample. Weighted by the power gain of the mean of four samples 5 µs apart,
it gives 0.61 mV rms (0.076 °C) on one reading, most of it flicker noise below
10 kHz that the average cannot remove. The chopping moves the flicker noise of the
mirror and the legs above the chop rate, which a static .noise run cannot show, so
the estimate is high for those devices. It leaves out the noise of VREF, the other
three states and the ends of the temperature range.

Off mode
--------

With EN at 0, or with DVDD down while EN is 1, the regulator's bias is cut, its pass
gate is pulled to VDD, VREG is pulled to VSS, and VOUTP and VOUTN are pulled to VSS.
The EN input runs on VDD and holds no state: the pin drives an NMOS that pulls a node
down against a weak rhigh to VDD, so the macro turns off whenever EN's driver loses
DVDD. A 4.4 MΩ pull-down holds an undriven pin at 0. While EN is 1 the input stage
draws 0.16 to 0.46 µA from VDD through its pull-up, and the pull-down takes 0.27 µA
from EN's driver at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (enable bench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - VDD current, EN at 0 and DVDD down, 85 °C (nA)
     - 100, aim 10
     - 1.17
     - 1.49
     - 2.28
   * - VDD current after DVDD falls with EN at 1, 85 °C (nA)
     - 100
     - 10.7
     - 16.2
     - 7.0
   * - Wake, EN rising to within 1 °C of the final reading, -20 / 85 °C (µs)
     - 50
     - 29.8 / 29.8
     - 34.8 / 29.8
     - 29.8 / 24.8
   * - EN stage current with EN at 1, -20 / 85 °C (µA)
     -
     - 0.23 / 0.29
     - 0.16 / 0.21
     - 0.36 / 0.46

The enable bench ramps VDD in 10 µs with DVDD at 0, reads the off current over 5 µs
ending 15.5 µs after the ramp, raises DVDD at 25.5 µs and EN at 30.2 µs, lets the
four-state reading settle, and lets DVDD fall at 85.5 µs with EN still at 1. The
current after DVDD falls is the mean over the last 5 µs of the run, 7 to 12 µs after
the fall, while VREG is still discharging (2 to 13 mV at the end of the run), so it
reads above the level where it settles. After EN rises the sequencer steps from the
next clock edge, and the first reading comes 19.8 µs later. The figures are from the
CI run of commit add3fef (extracted core).

With EN at 0 and DVDD up, the VDD current is 0.49 to 2.2 nA from -20 to 85 °C at the
three corners (``make off-current``, mean over 25 to 30 µs after a 10 µs supply ramp,
extracted core, made on commit 5ec64b0, whose circuit is that of add3fef, with the
core's shorted dummies still in the simulated netlist).

.. image:: plots/off_current.png

Digital mode
------------

With MODE at 1 the macro gives its reading as a count. Rout and the VOUTN divider are
switched out, the VOUTP pin is parted from the sensor's output node and held at VSS,
and that node becomes the virtual ground (about 1.0 V) of a first-order current-mode
integrator. Each SDCLK period the integrator takes Inet = 2 Iptat - Ibleed, less Iref
when the last decision BS was 1. After SDRST and Nc periods the count of ones is

.. code-block:: text

   D = Nc x Inet / Iref (within one count)
   T = 240 °C x D / Nc - 95 °C (nominal transfer)

Iref is an NMOS sink in the bleed, copied from four units of the fold into its own
cascoded diode ahead of the trim DAC, so it does not move with the code. Its design
ratio to Ibleed at code 32 is 962/657, and Iref x Rout is 1.919 V (a span of
239.9 °C against the nominal 240 °C). The iref bench finds Iref within 0.023 % of that
ratio, its change from code 0 to 63 below 1e-6 %, and its change from 0.8 to 1.2 V on
IREF within 0.007 % at every corner.

The readout logic (rtl/readout.sv, see the readout's own note in doc/readout.rst) runs
a conversion. Cycles are of its 1 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - event
     - timing
   * - EN rises with MODE at 1, or MODE rises
     - a wake of 64 cycles with SDRST high and the chop state at 00
   * - start accepted
     - busy rises, SDRST falls 4 cycles later (68 cycles after the wake began)
   * - conversion
     - Nc SDCLK periods, the chop state stepped every 256 periods (16 at Nc = 64)
   * - end
     - count holds D, done is high for one cycle, busy falls and SDRST rises

Nc is 64 (the test setting) or 2^10 to 2^16. At Nc = 2^14 a conversion takes
16.4 ms and one count is 0.0146 °C. Each mode keeps its own trim code, and the trim
procedure takes a count as it takes a voltage (see "Trim procedure").

The modulator is not yet joined to the macro, so none of the digital mode's figures
comes from CI. First runs at tt with a first draft of the modulator joined (schematic
blocks, extracted core, commit 9fb2259 with that draft added, outside CI) gave:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - figure
     - tt
     - limit of its row
   * - count of a conversion at Nc = 64 from EN low, 37 °C, code 32
     - 35 (35.098 expected)
     - within 1 count
   * - reading by the nominal transfer, less the run's temperature
     - -0.75 °C
     - ±8 °C
   * - charge of the worst chop edge
     - 0.006 count
     -
   * - VDD current over a conversion, 3.0 V, 27 °C
     - 72.2 µA
     - 80 µA

The modulator bench, with its counts against input current, and the other corners
follow with the modulator.

Records on the model
--------------------

Records too long for CI run on the model, fitted by model_fit at each corner from
block runs of the same netlists (``make model-fits``). The model agrees with the
whole circuit within 0.09 to 0.14 mV at -20, 37 and 85 °C (model bench). The records
below were made on commit add3fef, the dies from the 30 seeds of its CI run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Record (make target)
     - Result
   * - Transfer after the 37 °C trim in 1 °C steps (model-transfer)
     - code 32 at every corner, slope 8.006 / 8.006 / 8.006 mV/°C, worst error
       +0.49 / +0.60 / +0.38 °C at tt / slow_cold / fast_hot
   * - Trim of 300 dies drawn from the 30 seeds' joint spread of offset and slope
       (model-dies, tt)
     - none outside the trim range, codes 9 to 60, worst error after trim
       1.86 °C, 99th percentile 1.58 °C, median 0.73 °C, no die over 2.0 °C.
       Slope 7.831 to 8.250 mV/°C, so one die of the 300 misses the 7.8 to
       8.2 mV/°C of the trimmed-mismatch row
   * - Output against supply, 2.7 to 3.6 V in 50 mV steps, 37 °C (model-supply)
     - 0.40 / 0.37 / 0.45 mV at tt / slow_cold / fast_hot

The one-point trim sets only the offset, so a die keeps its own slope error, which
mismatch in the bipolar array and Rptat makes. The two-point trim takes it out.

Results at every corner
-----------------------

The table holds every row of the sign-off at every corner, from the run of ``signoff
run signoff/betrim.toml`` made by ``make test`` in the ``.ci/run`` of commit add3fef
on a clean clone, and is generated from that run's values by ``make results-table``.
"Extracted core" means that ptat_core is simulated from its extracted netlist
(capacitance only) and the other blocks as schematic. "Model" is the Verilog-A model
fitted from block runs at the corner, and "logic" the sequencer's benches and flow.
The margin is the distance of the worst value from the limit. Rows marked stretch
gate nothing. The mismatch rows are 30 seeds at tt and 37 °C, and their four-state
sigma over the one-state sigma is 0.406 against the goal of at most 0.5. signoff run
signoff/ptat_core.toml holds the drawn core alone: zero DRC errors, an LVS match and
the settling of the output within 0.1 °C after each chop edge, 1.76 / 2.85 µs at tt,
3.23 / 3.11 µs at slow_cold and 1.52 / 2.43 µs at fast_hot at -20 / 85 °C against 4
µs (chopsettle, extracted core).

.. include:: results_table.rst

Layout
------

ptat_core is drawn by layout/ptat_core.py from the kit's PCells and npn13G2 cell:
the 64 1x units at the centre of the array with the 512 8x units around them and two
rows of dummies, the mirror devices and their copies on one common centroid, the chop
switches beside the devices they exchange, and Rptat as one group with dummies at its
ends. The cell is 234.4 x 336.9 µm.

.. image:: plots/ptat_core_layout.png
