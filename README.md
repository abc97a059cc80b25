# Betrim

Betrim is a trimmed analog temperature-sensor hard macro on IHP SG13G2 for a
wearable body-monitoring chip. It gives an ADC a differential voltage that rises by
8.0 mV/°C from -20 to 85 °C, reads within ±2.0 °C after one production trim at
37 °C, and runs from a 2.7 to 3.6 V supply.

A PTAT current from an 8:1 npn13G2 pair with a floating cascode mirror is copied
twice into an output resistor. A threshold-independent bleed current, set by a
resistor ratio and the regulated rail, is taken away from it, so the output starts
at 80 mV at -20 °C. Chop switches exchange the two PMOS mirror devices and the two
floating-cascode legs. The ADC reads the four chop states and takes their mean,
which cancels the mirror and leg mismatch to first order. A PMOS regulator makes
the 2.4 V rail from a 1.2 V bandgap reference, and a 6-bit bleed DAC trims the
offset in 0.25 °C steps.

Pin EN switches the macro off between readings. Its input runs on VDD and holds no
state, so the macro is off whenever EN is low or DVDD is down. Off, the regulator's
bias is cut, its pass gate is pulled to VDD, VREG falls to VSS and both outputs are
pulled to VSS, and the macro draws 0.5 to 2.3 nA from VDD from -20 to 85 °C. After EN
rises, the reading is within 1 °C of its final value in 25 to 35 µs (enable bench and
off-current record, extracted core, below and in the datasheet).

    EN --> enable (VDD domain: pin NMOS against an rhigh pull-up, no latch) --ON, ONB--> regulator, output_stage
    VDD, VREF --> regulator --> VREG 2.4 V --+--------------+--------------+
                  (NMOS-input EA, PMOS pass,  |              |              |
                   Miller Cc + Rz in rhigh,   |              |              |
                   Cb, power-down)        core_bias --> ptat_core --2 Iptat--> VOUTP --> output_stage --> VOUTN
                                          (replicas,    (8:1 npn13G2,  |       ^        (Rout 20.75 RU,
                                           1/5 diode,    floating       |       |         VOUTN divider, pull-downs)
                                           Wilson,       cascode mirror,+-Iptat-> bleed (OTA, R0, fold,
                                           start-up)     chop switches)           trim DAC) sinks Ibleed
    DVDD, CHOP[1:0], TRIM[5:0], MODE --> 9 x level_shifter (DVDD to VREG, true and complement)
    SDCLK, SDRST --> 2 x clock_shifter (no latch, matched edges)
    digital mode: Rout and VOUTN's divider switched out, VOUTP pin held at VSS, and the sensor's current into
    modulator (input switch, integrator with 15 pF Cint, class-AB amplifier, comparator, latch) --> BS
                  ^ Iref, an NMOS sink in the bleed copied from the fold ahead of the trim DAC

The digital mode (MODE = 1) turns the same sensor current, Inet = 2 Iptat - Ibleed,
into a count. Rout is switched out, the sensor's output node becomes the virtual
ground of a first-order current-mode integrator, and each SDCLK period the
integrator takes Inet, less Iref when the last decision BS was 1. After SDRST and Nc
periods the count of ones is Nc x Inet / Iref within one count, and the nominal
transfer is T = 240 °C x D / Nc - 95 °C. The readout logic (rtl/readout.sv, see
[Readout logic](doc/readout.rst)) holds a wake of 64 µs after EN rises or the mode
changes, steps the chop state every 256 periods (16 at the test setting Nc = 64) and
counts BS. The modulator is not yet joined to the macro (see `signoff/pending`), so
the digital mode is not in CI; its first runs at tt are in the datasheet.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| DVDD | supply | 1.2 V ±10 % | logic level of CHOP and TRIM |
| VREF | input | 1.2 V | bandgap reference, drives gates only |
| EN | input | DVDD logic | 1 turns the macro on; 0, or DVDD down, turns it off; 4.4 MΩ pull-down |
| CHOP[1:0] | input | DVDD logic | chop state, stepped 00, 01, 11, 10 every 5 µs |
| TRIM[5:0] | input | DVDD logic | offset trim, 32 nominal, 0.25 °C a step, a higher code lowers the output |
| VOUTP | output | 0.6 to 1.45 V | sensor output into the ADC's 2 pF sampling capacitor |
| VOUTN | output | 0.52 V | 0.2151 of VREG for the ADC's negative input |
| MODE | input | DVDD logic | 1 selects the digital mode |
| SDCLK | input | DVDD logic | modulator clock, 1 MHz from the readout |
| SDRST | input | DVDD logic | holds the integrator in reset, high between conversions |
| BS | output | DVDD logic | the modulator's decision, latched on the SDCLK edge |

The sequencer (rtl/sequencer.sv) steps the chop states and flags the ADC's samples.
The ADC empties its sampling capacitors and connects them at each chop edge, and
samples at the end of each state, where sample_valid is high. Where avg_valid comes
with the sample, the reading is the mean of the four most recent states, in °C as
(VOUTP - VOUTN) / 8 mV - 30. A Verilog-A model (model/betrim.va), fitted from block
runs at each corner, stands for the macro in the logic's bench and in records too
long for CI.

## Results

The PTAT core (ptat_core) is drawn, and every transistor figure below simulates its
extracted netlist (capacitance only) with the other blocks as schematic. Every
figure in the tables below comes from the `signoff run` of both configurations that
`make test` made when `.ci/run` ran on a clean clone of commit add3fef with an empty
HOME. Both configurations end in SIGNOFF PASS on that run, which took 9,197 CPU
seconds (user and sys) and 1,475 s on eight cores. CI on commit 9fb2259, which adds
the readout, Iref, the mode switches and the supply bench as operating points, also
ended in SIGNOFF PASS for both configurations, in 10,045 CPU seconds, 45 s over CI's
bound (listed in `signoff/pending`). The datasheet's table (doc/results_table.rst,
generated from that later run's values by `make results-table`) gives every row at
every corner with its margin; it reads a regulator margin of 96.9 / 100.7 / 92.1°
and a supply current of 53.0 µA, with the mode shifter and the Iref reference. CI runs the sweep at seven temperatures from
-20 to 85 °C; the record of all 13 (`make sweep-full`) is in the datasheet.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| error after the 37 °C trim, -20 to 85 °C | ≤ 2.0 °C | 0.50 | 0.59 | 0.38 | sweep |
| slope | 7.8 to 8.2 mV/°C | 8.007 | 8.010 | 8.006 | sweep |
| main function at typical | ≤ 2.0 °C | 0.50 | | | sweep |
| output change, 2.7 to 3.6 V, 37 °C | ≤ 4 mV | 0.40 | 0.37 | 0.44 | supply |
| regulator phase margin | ≥ 50° | 98.4 | 102.3 | 93.4 | regloop |
| core loop phase margin, -20 / 85 °C | ≥ 50° | 90.0 / 89.9 | 89.9 / 89.9 | 90.1 / 90.0 | coreloop |
| bleed loop phase margin | ≥ 50° | 65.5 | 67.8 | 64.0 | bleedloop |
| start-up to 1 °C, -20 / 85 °C | ≤ 50 µs | 40.0 / 35.0 | 45.0 / 40.0 | 35.0 / 35.0 | startup |
| supply current, 3.0 V, 27 °C | ≤ 80 µA | 52.3 | | | idd |
| four-state spread over one state, 37 °C, 30 seeds | ≤ 0.5 | 0.41 (17.98 / 44.28 mV) | | | mismatch |
| model against transistors (model and extracted core) | ≤ 2.4 mV | 0.091 | 0.144 | 0.096 | model |
| settling after a chop edge, -20 / 85 °C (ptat_core configuration) | ≤ 4 µs | 1.76 / 2.85 | 3.23 / 3.11 | 1.52 / 2.43 | chopsettle |
| DRC errors, LVS of the drawn core | 0, match | 0, match | | | ptat_core drc, lvs |
| sequencer bench failures, unknown outputs after reset (logic) | 0, 0 | 0, 0 | | | seq |
| routing violations, setup and hold slack at slow and fast (logic) | 0, ≥ 0, ≥ 0 ns | 0, 10.04, 0.19 | | | flow |
| two-point trim error at -20 and 85 °C (stretch) | ≤ 1.0 °C | 0.45 | 0.45 | 0.46 | sweep |
| supply rejection at 100 kHz (stretch), 37 °C | ≥ 30 dB | 33.8 | 31.2 | 37.4 | psr |

Rows of our own, from the design reviews:

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| start-up leg residual, -20 and 85 °C | ≤ 1 nA | 0.10 pA | 0.04 pA | 0.30 pA | startup |
| untrimmed reading at the end of start-up, -20 / 85 °C | ±8 °C | 0.41 / 0.50 | 0.46 / 0.59 | 0.31 / 0.38 | startup |
| VREG change, 2.7 to 3.6 V, 37 °C | ≤ 2.5 mV | 0.52 | 0.49 | 0.57 | supply |
| regulator phase margin with 6 dB more loop gain, worst crossing | ≥ 45° | 101.7 | 107.5 | 94.3 | regloop |
| regulator phase margin, sensor present and core held off | ≥ 50° | 92.0 | 98.7 | 83.1 | regloop_light |
| bleed loop phase margin with 6 dB more loop gain | ≥ 45° | 51.1 | 54.7 | 48.8 | bleedloop |
| regulator, as is / 6 dB more, rsil at 7.98 Ω/sq | ≥ 50° / ≥ 45° | | | 93.4 / 94.3 | regloop |
| bleed loop, as is / 6 dB more, rsil at 7.98 Ω/sq | ≥ 50° / ≥ 45° | | | 64.0 / 48.8 | bleedloop |
| VDD current with EN low and DVDD down, 85 °C | ≤ 100 nA (aim 10) | 1.17 | 1.49 | 2.28 | enable |
| VDD current after DVDD falls with EN high, 85 °C | ≤ 100 nA | 10.7 | 16.2 | 7.0 | enable |
| wake from EN rising, -20 / 85 °C | ≤ 50 µs | 29.8 / 29.8 | 34.8 / 29.8 | 29.8 / 24.8 | enable |
| untrimmed reading before DVDD falls, -20 / 85 °C | ±8 °C | 0.41 / 0.50 | 0.46 / 0.59 | 0.31 / 0.38 | enable |
| trim step, smallest to largest of 63 | 1.5 to 2.5 mV | 2.004 to 2.006 | 2.000 to 2.004 | 2.005 to 2.007 | trim |
| trim range from code 32, up / down | ≥ 7.75 / 7.5 °C | 8.02 / 7.77 | 8.01 / 7.76 | 8.03 / 7.77 | trim |
| error of each die after its own trim, 30 seeds | ≤ 2.0 °C | worst 1.51 | | | mismatch |
| slope of each trimmed die, 30 seeds | 7.8 to 8.2 mV/°C | 7.86 to 8.12 | | | mismatch |
| two-point error of each die, 30 seeds (stretch) | ≤ 1.0 °C | worst 0.47 | | | mismatch |
| slope of the model fitted from block runs (model) | 7.8 to 8.2 mV/°C | 8.006 | 8.006 | 8.006 | model_fit |
| error of the model fitted from block runs (model) | ≤ 2.0 °C | 0.49 | 0.60 | 0.38 | model_fit |

The nominal die trims at code 32 at every corner, and the 30 seeds of the mismatch
run need codes 13 to 49. The five planted faults (regulator Miller capacitor to VSS,
an npn unit on the wrong stripe of the drawn core, one RU left out of Rout, avg_valid
after three samples, EN latched by a level shifter on VDD) are each caught by their
row. The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the transfer, the
trim procedure, the ADC timing, the off mode, the single-state window, the trim
coverage, the noise estimate and the records made on the model. The runs at the
corner crossings, outside CI (`make crossings`), are recorded in
[Corner crossings](doc/corner_crossings.rst).

![off current](doc/plots/off_current.png)

## Tools

The project needs `signoff`, the project's sign-off command, installed on the
machine (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the list of open
items, `signoff/pending`, which CI prints. It also needs ngspice 45 with its XSPICE
d_cosim bridge to Icarus Verilog (iverilog, vvp), OpenVAF for the model, KLayout
(the layout script and its plot), yosys and the OpenROAD flow scripts in
`$FLOW_HOME` for the sequencer, and the IHP SG13G2 kit under `$PDK_ROOT`, which the
sign-off command loads itself. Python packages are installed by the Makefile from
`requirements.txt`.

## Use

    make sweep        # the whole circuit at tt over temperature, each temperature shown as it finishes
    make test         # pytest, the drawn core, its extraction, the sequencer and the model, then signoff run on both configurations, as CI does

`make bench-NAME CORNER=slow_cold` runs one bench at one corner. Other targets:

| target | what it makes |
|---|---|
| layout, extracted, layout-plot | the core's GDS, its extracted netlist, doc/plots/ptat_core_layout.png |
| sequencer-vvp, model | the sequencer for d_cosim, the model's OSDI library |
| model-transfer, model-dies, model-supply | records on the model, outside CI, in build/ |
| die, noise | one seeded die over temperature and the noise estimate (records/), outside CI |
| sweep-full | the sweep at 13 temperatures at three corners (records/), outside CI, which runs seven |
| off-current | the off current from -20 to 85 °C at three corners (records/) and doc/plots/off_current.png, outside CI |
| plots, results-table | the datasheet's curves and its table, from the last `make test` and `make die` |
| crossings | each block's shortest bench at the corner crossings (crossings/), outside CI |

The production trim reads a CSV file of die readings (volts in the analog mode, counts in the
digital mode) and writes a code for each mode read:

    python3 -m trim --bath 37.05 --nc 16384 readings.csv -o codes.csv

![four-state curves](doc/plots/four_state_curves.png)
![error at three corners](doc/plots/error_corners.png)
![start-up](doc/plots/startup.png)
![drawn core](doc/plots/ptat_core_layout.png)

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf block a file, and the levels sensor.spice and betrim.spice |
| layout/ | the layout script of the core, its plot script, and the selft fix of the extracted netlist |
| rtl/, flow/ | the sequencer and its OpenROAD flow script |
| model/ | the Verilog-A model, its fit from block runs, its benches and records |
| bench/ | ngspice decks, the pins, ADC load and sequencer fragment they share, and the measurement scripts |
| trim/ | the production trim procedure |
| signoff/ | the two configurations (betrim, ptat_core), the locked limits (copies) and the open items |
| crossings/, records/ | configurations of runs outside CI |
| scripts/ | the crossings runner, the datasheet's plots and table |
| tests/ | pytest tests, with cases/ and faults/ |
| doc/ | datasheet, design review, design notes, corner crossings, plots |
