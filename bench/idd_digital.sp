* Betrim supply current in the digital mode over one conversion at the test setting
.include ../spice/betrim.spice
.param vdd=3.0 dvdd=1.2 code=32

* The whole circuit runs under KLU, as in betrim_tb.spice
.option klu

* SUPPLY AND REFERENCE
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_pkg 10
Lvdd vdd_pkg vdd 1n
Vref vref_src 0 1.2
Rvref vref_src vref 10k
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 100

* CONVERSION
* The pins as the readout drives them for Nc = 64 once awake: SDRST lets go at 4 us, SDCLK rises on
* the next 64 whole microseconds, and the chop state steps every 16 periods and is back at 00 on the last.
Ven en_src 0 {dvdd}
Vmode mode_src 0 {dvdd}
Vsdrst sdrst_src 0 PWL(0 {dvdd} 3.9995u {dvdd} 4.0005u 0 68.4995u 0 68.5005u {dvdd})
Vsdclk sdclk_src 0 PULSE(0 {dvdd} 4.9995u 1n 1n 499n 1u 64)
Vchop0 chop0_src 0 PWL(0 0 19.9995u 0 20.0005u {dvdd} 51.9995u {dvdd} 52.0005u 0)
Vchop1 chop1_src 0 PWL(0 0 35.9995u 0 36.0005u {dvdd} 67.9995u {dvdd} 68.0005u 0)
Ren en_src en 1k
Rmode mode_src mode 1k
Rsdrst sdrst_src sdrst 1k
Rsdclk sdclk_src sdclk 1k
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

.tran 50n 68.5u
.control
set num_threads=1
save i(Vsup) bs xdut.vo
run
meas tran idd_amps avg i(Vsup) from=4u to=68u
meas tran bs_first when v(bs)=0.6 rise=1
let idd_ua = -idd_amps * 1e6
let bs_first_us = bs_first * 1e6
print idd_ua
print bs_first_us
.endc
.end
