* Betrim testbench pins and ADC load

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
Xdut vdd 0 dvdd vref en chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 voutp voutn betrim

* ADC SAMPLING CAPACITORS
* The ADC empties its 2 pF capacitors at each chop edge, connects them 20 ns later and
* samples 15 ns before the next edge, so each state settles on a fresh capacitor.
Vconn conn_src 0 PULSE(0 3.3 20n 1n 1n 4.968u 5u)
Rconn conn_src conn 1k
Vempty empty_src 0 PULSE(0 3.3 2n 1n 1n 14n 5u)
Rempty empty_src empty 1k
Xadcp voutp capp conn empty adc_input
Xadcn voutn capn conn empty adc_input

.subckt adc_input IN CAP CONN EMPTY
XMS IN CONN CAP 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XME CAP EMPTY 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Csample CAP 0 2p
.ends adc_input
