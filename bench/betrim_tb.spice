* Betrim testbench pins and ADC load

* SOLVER
* KLU runs the whole circuit about a sixth faster than the sparse solver, and moved the sweep's samples
* by less than 1 uV. Decks without this fragment keep the sparse solver, because the loop decks of the
* regulator and the bleed and the model's fits found no operating point under KLU.
.option klu

* SUPPLY AND REFERENCE
* The deck drives vdd_src and vref_src.
Rvdd vdd_src vdd_pkg 10
Lvdd vdd_pkg vdd 1n
Rvref vref_src vref 10k
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 100

* ENABLE
Ven en_src 0 {dvdd}
Ren en_src en 1k

* CHOP CLOCK
* The deck includes the sequencer, or drives chop0_src and chop1_src itself.
Rchop0 chop0_src chop0 1k
Rchop1 chop1_src chop1 1k

* TRIM CODE
Vtrim0 trim0_src 0 {dvdd*(floor(code/1)-2*floor(code/2))}
Vtrim1 trim1_src 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2_src 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3_src 0 {dvdd*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4_src 0 {dvdd*(floor(code/16)-2*floor(code/32))}
Vtrim5 trim5_src 0 {dvdd*(floor(code/32)-2*floor(code/64))}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Rtrim5 trim5_src trim5 1k

* DEVICE UNDER TEST
Xdut vdd 0 dvdd vref en chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 voutp voutn mode sdclk sdrst bs betrim
.include analog_pins.spice

* ADC SAMPLING CAPACITORS
.include adc_load.spice
