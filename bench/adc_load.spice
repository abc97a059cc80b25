* Betrim ADC load on both outputs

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
