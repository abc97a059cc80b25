* Betrim regulator off, then on again

.param vdd=3.0
.param dvdd=1.2

.include ../spice/betrim.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd_package 10
Ldd vdd_package VDD 1n
Vref vref_source 0 1.2
Rref vref_source VREF 10k
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source DVDD 100

* ENABLE
* ON and ONB stand for the enable block's VDD-domain outputs: low and high until 5 us, then on.
Von on_source 0 PWL(0 0 5u 0 5.01u {vdd})
Ron on_source ON 1k
Vonb onb_source 0 PWL(0 {vdd} 5u {vdd} 5.01u 0)
Ronb onb_source ONB 1k
Xregulator VDD 0 VREF VREG FB FB ON ONB regulator

* SENSOR, CHOP 00, TRIM CODE 32
Xsensor VREG 0 DVDD CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN ONB sensor
Cvoutp VOUTP 0 2p
Cvoutn VOUTN 0 2p
Rchop0 CHOP0 0 1k
Rchop1 CHOP1 0 1k
Rtrim0 TRIM0 0 1k
Rtrim1 TRIM1 0 1k
Rtrim2 TRIM2 0 1k
Rtrim3 TRIM3 0 1k
Rtrim4 TRIM4 0 1k
Rtrim5 TRIM5 DVDD 1k

.control
set num_threads=1

* OFF
op
let off_current = -i(Vdd)*1e9
echo "off_na = $&off_current"
let vreg_off = v(VREG)*1e3
echo "vreg_off_mv = $&vreg_off"

* ON AGAIN
save VREG VOUTP VOUTN
tran 20n 45u
wrdata regoff.dat v(VREG) v(VOUTP) v(VOUTN)
.endc

.end
