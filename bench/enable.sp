* Betrim off mode: off current, wake on EN and turn-off when DVDD falls with EN high
.include ../spice/betrim.spice
.include sequencer.spice
.param vdd=3.0 dvdd=1.2 code=32

* The whole circuit runs under KLU, as in betrim_tb.spice
.option klu

* EVENTS
* EN rises between the clock edges at 30 and 31 us, so the sequencer first sees it at 31 us and its
* states end on the ADC's 5 us grid. The run ends 12 us after DVDD falls, with VREG down to a few mV.
.param dvdd_rise=25.5u en_rise=30.2u dvdd_fall=85.5u

* The chip's logic is down until DVDD rises, so the sequencer's clock starts then, on the whole microsecond.
.param seq_clock_start=25u

* SUPPLY AND REFERENCE
Vsup vdd_src 0 PWL(0 0 10u {vdd})
Rvdd vdd_src vdd_pkg 10
Lvdd vdd_pkg vdd 1n
Vref vref_src 0 PWL(0 0 10u 1.2)
Rvref vref_src vref 10k
Vdvdd dvdd_src 0 PWL(0 0 {dvdd_rise} 0 {dvdd_rise+1u} {dvdd} {dvdd_fall} {dvdd} {dvdd_fall+1u} 0)
Rdvdd dvdd_src dvdd 100

* LOGIC PINS
* Every pin is driven by logic on DVDD, so none can be above it.
Ven_logic en_logic 0 PWL(0 0 {en_rise} 0 {en_rise+1n} 1)
Ben en_src 0 V=v(dvdd_src)*v(en_logic)
Ren en_src en 1k
Eseq_en seq_en_a 0 en_src 0 {1/dvdd}
* The sequencer's bridges drive a fixed level, and go on doing so until a clock edge sees EN low.
Bchop0 chop0_logic 0 V=min(v(chop0_src), v(dvdd_src))
Bchop1 chop1_logic 0 V=min(v(chop1_src), v(dvdd_src))
Rchop0 chop0_logic chop0 1k
Rchop1 chop1_logic chop1 1k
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
Xdut vdd 0 dvdd vref en chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 voutp voutn betrim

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
