* Betrim four chop states at code 32, before trim, for one mismatch sample
.include ../spice/betrim.spice
.include betrim_tb.spice
.param vdd=3.0 dvdd=1.2 code=32

Vsup vdd_src 0 {vdd}
Vref vref_src 0 1.2

.tran 10n 25u
.control
run
wrdata mismatch.dat v(capp) v(capn)
.endc
.end
