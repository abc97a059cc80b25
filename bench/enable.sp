* Betrim off mode: off current, wake on EN and turn-off when DVDD falls with EN high
.include ../spice/betrim.spice
.include readout.spice
.param vdd=3.0 dvdd=1.2 code=32

* The whole circuit runs under KLU, as in betrim_tb.spice
.option klu

* EVENTS
* EN rises between the clock edges at 30 and 31 us, so the readout first sees it at 31 us and its
* states end on the ADC's 5 us grid. The run ends 12 us after DVDD falls, with VREG down to a few mV.
.param dvdd_rise=25.5u en_rise=30.2u dvdd_fall=85.5u

* The chip's logic is down until DVDD rises, so the readout's clock starts then, on the whole microsecond.
* The readout runs the analog mode and is never asked for a conversion. The chip's logic stops when DVDD
* falls, so the readout sees EN fall as DVDD passes half its level.
.param readout_clock_start=25u readout_mode=0 readout_mode_change=1 readout_settle=4
.param readout_en_rise={en_rise} readout_en_fall={dvdd_fall+0.5u} readout_start=1

* SUPPLY AND REFERENCE
Vsup vdd_src 0 PWL(0 0 10u {vdd})
Rvdd vdd_src vdd_pkg 10
Lvdd vdd_pkg vdd 1n
Vref vref_src 0 PWL(0 0 10u 1.2)
Rvref vref_src vref 10k
Vdvdd dvdd_src 0 PWL(0 0 {dvdd_rise} 0 {dvdd_rise+1u} {dvdd} {dvdd_fall} {dvdd} {dvdd_fall+1u} 0)
Rdvdd dvdd_src dvdd 100

* LOGIC PINS
* Every pin is driven by logic on DVDD, so none can be above it. The readout's bridges drive a fixed
* level whatever DVDD does.
Ben en_logic 0 V=min(v(en_src), v(dvdd_src))
Ren en_logic en 1k
Bchop0 chop0_logic 0 V=min(v(chop0_src), v(dvdd_src))
Bchop1 chop1_logic 0 V=min(v(chop1_src), v(dvdd_src))
Rchop0 chop0_logic chop0 1k
Rchop1 chop1_logic chop1 1k
Bmode mode_logic 0 V=min(v(mode_src), v(dvdd_src))
Bsdclk sdclk_logic 0 V=min(v(sdclk_src), v(dvdd_src))
Bsdrst sdrst_logic 0 V=min(v(sdrst_src), v(dvdd_src))
Rmode mode_logic mode 1k
Rsdclk sdclk_logic sdclk 1k
Rsdrst sdrst_logic sdrst 1k
Cbs bs 0 20f
Etrim0 trim0_src 0 dvdd_src 0 {floor(code/1)-2*floor(code/2)}
Etrim1 trim1_src 0 dvdd_src 0 {floor(code/2)-2*floor(code/4)}
Etrim2 trim2_src 0 dvdd_src 0 {floor(code/4)-2*floor(code/8)}
Etrim3 trim3_src 0 dvdd_src 0 {floor(code/8)-2*floor(code/16)}
Etrim4 trim4_src 0 dvdd_src 0 {floor(code/16)-2*floor(code/32)}
Etrim5 trim5_src 0 dvdd_src 0 {floor(code/32)-2*floor(code/64)}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Rtrim5 trim5_src trim5 1k

* DEVICE UNDER TEST
Xdut vdd 0 dvdd vref en chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 voutp voutn mode sdclk sdrst bs betrim

* ADC SAMPLING CAPACITORS
.include adc_load.spice

.tran 50n 97.5u
.control
set num_threads=1
save capp capn sample_valid avg_valid dvdd en voutp voutn xdut.vreg xdut.xen.down xdut.on i(Vsup) @n.xdut.xen.xmn.nsg13_hv_nmos[ids] @n.xdut.xsensor.xout.xmo1.nsg13_hv_nmos[ids] @n.xdut.xsensor.xout.xmo2.nsg13_hv_nmos[ids]
run
let idd = -i(Vsup)
let en_stage = @n.xdut.xen.xmn.nsg13_hv_nmos[ids]
let pulldown_p = @n.xdut.xsensor.xout.xmo1.nsg13_hv_nmos[ids]
let pulldown_n = @n.xdut.xsensor.xout.xmo2.nsg13_hv_nmos[ids]
wrdata enable.dat v(capp) v(capn) v(sample_valid) v(avg_valid) v(dvdd) v(en) idd v(xdut.vreg) v(voutp) v(voutn) en_stage pulldown_p pulldown_n
wrdata enable_nodes.dat v(xdut.xen.down) v(xdut.on)
.endc
.end
