* Betrim settling after each chop edge on a fixed ADC load
.include ../spice/level_shifter.spice
.include ../spice/chop_driver.spice
.include ../spice/ptat_core.spice
.include ../spice/core_bias.spice
.include ../spice/bleed.spice
.include ../spice/output_stage.spice
.include ../spice/regulator.spice
.include ../spice/enable.spice
.include ../spice/betrim.spice
.param vdd=3.0 dvdd=1.2 code=32

* PINS
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_pkg 10
Lvdd vdd_pkg vdd 1n
Vref vref_src 0 1.2
Rvref vref_src vref 10k
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 100
Vchop0 chop0_src 0 PULSE(0 {dvdd} 5u 1n 1n 10u 20u)
Rchop0 chop0_src chop0 1k
Vchop1 chop1_src 0 PULSE(0 {dvdd} 10u 1n 1n 10u 20u)
Rchop1 chop1_src chop1 1k
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 dvdd trim5 1k
Ren dvdd en 1k
Xdut vdd 0 dvdd vref en chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 voutp voutn mode sdclk sdrst bs betrim
.include analog_pins.spice

* ADC INPUTS HELD
Cadcp voutp 0 2p
Cadcn voutn 0 2p

.control
set num_threads=1
save voutp xdut.xsensor.vbp xdut.vreg
* Steps of at most 20 ns resolve the kicks as well as 5 ns did (settle_us within 1 ns, peaks within
* 0.03 mV at fast_hot and 85 C) at half the CPU time.
tran 5n 25u 0 20n
wrdata chopsettle.dat v(voutp) v(xdut.xsensor.vbp) v(xdut.vreg)
.endc
.end
