* Betrim digital mode: one conversion at the test setting from EN low, through the readout
.include ../spice/betrim.spice
.include readout.spice
.param vdd=3.0 dvdd=1.2 code=32

* The whole circuit runs under KLU, as in betrim_tb.spice
.option klu

* READOUT
* The supplies ramp up in 2 us with EN low, because the powered but unbiased macro has no operating point
* that ngspice finds. The readout first sees EN at 5 us, holds the wake for 64 periods, and runs the
* conversion asked for with EN, so SDRST falls at 73 us and done comes at 138 us.
.param readout_mode=1 readout_mode_change=1 readout_osr=0 readout_settle=4
.param readout_en_rise=4.2u readout_en_fall=1 readout_start=4.2u

* SUPPLY AND REFERENCE
Vsup vdd_src 0 PWL(0 0 2u {vdd})
Rvdd vdd_src vdd_pkg 10
Lvdd vdd_pkg vdd 1n
Vref vref_src 0 PWL(0 0 2u 1.2)
Rvref vref_src vref 10k
Vdvdd dvdd_src 0 PWL(0 0 2u {dvdd})
Rdvdd dvdd_src dvdd 100

* LOGIC PINS
Ren en_src en 1k
Rmode mode_src mode 1k
Rsdclk sdclk_src sdclk 1k
Rsdrst sdrst_src sdrst 1k
Rchop0 chop0_src chop0 1k
Rchop1 chop1_src chop1 1k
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
* The readout's input flip-flop and its wire
Cbs bs 0 20f

* DEVICE UNDER TEST
Xdut vdd 0 dvdd vref en chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 voutp voutn mode sdclk sdrst bs betrim

* ADC SAMPLING CAPACITORS
.include adc_load.spice

.tran 50n 139u
.control
set num_threads=1
save sdrst sdclk chop0 chop1 readout_done readout_count16 readout_count15 readout_count14 readout_count13 readout_count12 readout_count11 readout_count10 readout_count9 readout_count8 readout_count7 readout_count6 readout_count5 readout_count4 readout_count3 readout_count2 readout_count1 readout_count0 @n.xdut.xsensor.xmod.xmn.nsg13_hv_nmos[ids] @n.xdut.xsensor.xbleed.xmn29.nsg13_hv_nmos[ids] i(Vsup) xdut.vreg xdut.xsensor.vo xdut.xsensor.xmod.out
run
let inet = @n.xdut.xsensor.xmod.xmn.nsg13_hv_nmos[ids]
let iref = @n.xdut.xsensor.xbleed.xmn29.nsg13_hv_nmos[ids]
wrdata digital.dat v(sdrst) v(sdclk) v(chop0) v(chop1) v(readout_done) v(readout_count16) v(readout_count15) v(readout_count14) v(readout_count13) v(readout_count12) v(readout_count11) v(readout_count10) v(readout_count9) v(readout_count8) v(readout_count7) v(readout_count6) v(readout_count5) v(readout_count4) v(readout_count3) v(readout_count2) v(readout_count1) v(readout_count0) inet iref
let idd = -i(Vsup)
wrdata digital_nodes.dat idd v(xdut.vreg) v(xdut.xsensor.vo) v(xdut.xsensor.xmod.out)
.endc
.end
