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
netlist (capacitance only) with the other blocks as schematic.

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
temperature, so the transfer keeps a convex bow of about 0.6 °C after the one-point
trim, which the model carries as nf(T).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Reading at 37 °C and code 32 (mV)
     - 536.01
     - 536.55
     - 535.19
   * - Code of the 37 °C trim
     - 32
     - 32
     - 32
   * - Slope, -20 to 85 °C (mV/°C)
     - 8.022
     - 8.025
     - 8.021
   * - Error after the one-point trim (°C)
     - 0.56
     - 0.65
     - 0.46
   * - Error after the two-point trim (°C)
     - 0.44
     - 0.44
     - 0.45

These figures are from the sweep bench of ``make test`` (``signoff run
signoff/betrim.toml``, extracted core) in the ``.ci/run`` of commit 310ed76, which
steps the four states with the sequencer at 13 temperatures from -20 to 85 °C. The
model, fitted at each corner from block runs (model_fit), gives slopes of 8.019,
8.020 and 8.018 mV/°C and errors of 0.56, 0.66 and 0.45 °C in 1 °C steps (``make
model-transfer``).

.. image:: plots/error_corners.png

One die of the mismatch record (``make die``, sample 1 at tt, extracted core) shows how
far a single state can lie from the average while the average stays on the line.
This die trims to code 30 and keeps 0.65 °C.

.. image:: plots/four_state_curves.png

Single-state window
~~~~~~~~~~~~~~~~~~~

Over the 30 seeds of the mismatch bench (tt, extracted core), a single chop state
lies up to 96.8 mV from the four-state average at -20, 37 and 85 °C after trim, and
state 00 lies 39.6 mV (one sigma) from the average at 37 °C before trim. The ADC's
differential input range must therefore accept each state from about -40 mV at
-20 °C to about 1.04 V at 85 °C (three sigma about the nominal 80 and 920 mV). VOUTP
then stays above 0.48 V, where the bleed sink still has its compliance.

Trim coverage
~~~~~~~~~~~~~

The 30 seeds read 534.7 mV on average at 37 °C and code 32, with 18.08 mV of sigma,
and need codes 16 to 47. The trim range from code 32 is 8.13 °C up and 7.88 °C down
at tt, 8.05 and 7.80 °C at fast_hot, so a die is covered while its untrimmed reading
lies within about 3.6 sigma of the mean, which is 99.97 % of dies for a normal
spread. The seeds are run at tt only, and the other corners are taken to have the
same spread about their own offset. None of 300 model dies drawn from the seeds' joint spread of offset
and slope falls outside the range (``make model-dies``, codes 9 to 60).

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

The readings file is CSV with the header ``die,reading_mv,code_read`` and an optional
``bath_degc`` column for a bath temperature on each row. The codes go out as
``die,code``. A row is refused, and named on stderr with its line and die, when a
field is missing, a value is not a number, the code read is not a whole number from
0 to 63, the die was already read, the bath lies more than 2 °C from 37 °C, or the
code lands outside 0 to 63. Every good row is still written, and the exit status is 1
when a row was refused and 2 when the file cannot be used.

The DAC's step is 2.01 to 2.06 mV over the corners, against the procedure's 2.0 mV,
so a die trimmed far from code 32 keeps up to 2.7 mV (0.33 °C) at slow_cold. Running
the procedure again on readings taken at the codes it wrote moves such a die by one
code and leaves at most half a step.

.. image:: plots/trim_transfer.png

Two-point trim
~~~~~~~~~~~~~~

Where a second bath is available, the die is read at -20 and 85 °C at the code of its
37 °C trim, and the two readings set the gain and offset of the conversion from
volts to degrees in the reader. The DAC code is not changed. The ends of the range
are chosen because the bow that the one-point trim leaves is convex (+0.3 °C at
-20 °C, 0 near 25 °C, +0.56 °C at 85 °C at tt): a line through 37 and 85 °C falls
0.63 °C below the curve at -20 °C and gives 0.96 °C, while a line through the two
ends spreads the bow over the whole range. The ends also take out each die's own
slope error, which the one-point trim cannot. The two-point error is 0.44 to 0.45 °C
at the three corners against 0.46 to 0.65 °C after one point (sweep), and 0.46 °C
worst over the 30 trimmed seeds against 1.43 °C (mismatch). Points near -5 and
70 °C would give about 0.25 °C on the nominal die, but the mismatch bench reads each
seed only at -20, 37 and 85 °C, so the ends are the points that its seeds can show.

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

The kit's stock OpenROAD flow places and routes the sequencer on sg13g2_stdcell with
no routing violation, and closes it at 20 ns with 10.04 ns of setup slack and
0.19 ns of hold slack over the slow and fast corners with a 5 % derate (flow bench).
The self-checking bench runs it through d_cosim in ngspice around the model, with
the ADC's capacitors, and finds each flagged reading within 0.06 mV of the model's
own four-state mean (seq bench, nine readings). A reset test in Icarus finds no
unknown output after reset.

Supply and noise
----------------

The output moves 0.37 to 0.43 mV over a 2.7 to 3.6 V supply at 37 °C and VREG
0.49 to 0.57 mV (supply bench, four states at each level). The model gives 0.37 to
0.45 mV (``make model-supply``). Supply rejection from VDD to the output is 31.2 to
37.4 dB at 100 kHz (psr bench, CHOP 00, 37 °C), with its lowest point of about
30.4 dB near 180 kHz at slow_cold. The supply current is 52.1 µA at tt, 3.0 V and
27 °C (idd bench).

.. image:: plots/supply_rejection.png

ngspice has no periodic noise analysis, so the noise is an estimate from .noise at
CHOP 00 (``make noise``, tt, 27 °C, extracted core). The spectrum of VOUTP - VOUTN
with the ADC's 2 pF on both outputs, integrated from 1 Hz to 100 MHz, gives 0.94 mV
rms on one sample. Weighted by the power gain of the mean of four samples 5 µs apart,
it gives 0.61 mV rms (0.076 °C) on one reading, most of it flicker noise below
10 kHz that the average cannot remove. The chopping moves the flicker noise of the
mirror and the legs above the chop rate, which a static .noise run cannot show, so
the estimate is high for those devices. It leaves out the noise of VREF, the other
three states and the ends of the temperature range.

Off mode
--------

With EN at 0, or with DVDD down while EN is 1, the regulator is off, VREG is held
at VSS and VOUTP and VOUTN are pulled to VSS. The EN input runs on VDD and holds no
state, so the macro turns off whenever EN's driver loses DVDD. While EN is 1 the
input draws 0.16 to 0.46 µA from VDD through its pull-up, and its pull-down takes
0.27 µA from EN's driver at 1.2 V.

The VDD current with EN at 0 and DVDD up is 0.48 to 2.2 nA from -20 to 85 °C at the
three corners (``make off-current``, mean over 35 to 40 µs after a 10 µs supply
ramp). The enable bench gives 1.2 to 2.3 nA at 85 °C 10 to 15 µs after the ramp with
DVDD down, and 2.4 to 3.4 nA 15 to 20 µs after DVDD falls with EN at 1, when VREG is
still discharging. Both are held below 100 nA at 85 °C. After EN rises the
sequencer steps from the next clock edge, the first reading comes 19.8 µs later, and
the reading is within 1 °C of its final value after 24.8 to 34.8 µs at -20 and
85 °C at every corner (enable bench, extracted core).

.. image:: plots/off_current.png

Records on the model
--------------------

Records too long for CI run on the model, fitted by model_fit at each corner from
block runs of the same netlists (``make model-fits``). The model agrees with the
whole circuit within 0.03 to 0.11 mV at -20, 37 and 85 °C (model bench).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Record (make target)
     - Result
   * - Transfer after the 37 °C trim in 1 °C steps (model-transfer)
     - code 32 at every corner, slope 8.019 / 8.020 / 8.018 mV/°C, worst error
       +0.56 / +0.66 / +0.45 °C at tt / slow_cold / fast_hot
   * - Trim of 300 dies drawn from the 30 seeds' joint spread of offset and slope
       (model-dies, tt)
     - none outside the trim range, codes 9 to 60, worst error after trim
       1.74 °C, 99th percentile 1.43 °C, median 0.69 °C, no die over 2.0 °C.
       Slope 7.859 to 8.231 mV/°C, so one die of the 300 misses the 7.8 to
       8.2 mV/°C of the trimmed-mismatch row
   * - Output against supply, 2.7 to 3.6 V in 50 mV steps, 37 °C (model-supply)
     - 0.40 / 0.37 / 0.45 mV at tt / slow_cold / fast_hot

The one-point trim sets only the offset, so a die keeps its own slope error, which
mismatch in the bipolar array and Rptat makes. The two-point trim takes it out.

Results at every corner
-----------------------

The table holds every row of the sign-off at every corner, from the run of ``signoff
run signoff/betrim.toml`` made by ``make test`` in the ``.ci/run`` of commit 310ed76
on a clean clone, and is generated from that run's values by ``make results-table``.
"Extracted core" means that ptat_core is simulated from its extracted netlist
(capacitance only) and the other blocks as schematic. "Model" is the Verilog-A model
fitted from block runs at the corner, and "logic" the sequencer's benches and flow.
The margin is the distance of the worst value from the limit. Rows marked stretch
gate nothing. The mismatch rows are 30 seeds at tt and 37 °C, and their four-state
sigma over the one-state sigma is 0.392 against the goal of at most 0.5. signoff run
signoff/ptat_core.toml holds the drawn core alone: zero DRC errors, an LVS match and
the settling of the output within 0.1 °C after each chop edge, 1.68 / 2.85 µs at tt,
3.22 / 3.11 µs at slow_cold and 1.58 / 2.43 µs at fast_hot at -20 / 85 °C against 4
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
