* Betrim regulator loop gain

.param vdd=3.0
.param dvdd=1.2

.include spice/sensor.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd_package 10
Ldd vdd_package VDD 1n
Vref vref_source 0 1.2
Rref vref_source VREF 10k
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source DVDD 100

* LOOP OPENED AT FBO AND FBI
* The inductor closes the loop for the operating point only, and the capacitor carries the test signal into FBI.
Xregulator VDD 0 VREF VREG FBO FBI VDD 0 regulator
Lbreak FBO FBI 1G
Cinject inject FBI 1
Vinject inject 0 dc 0 ac 1

* SENSOR LOAD
Xsensor VREG 0 DVDD CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN 0 MODE SDCLK SDRST BS sensor
* The analog mode, as the readout holds it
Rmode MODE 0 1k
Rsdclk SDCLK 0 1k
Rsdrst SDRST DVDD 1k
Cbs BS 0 20f
Cvoutp VOUTP 0 2p
Cvoutn VOUTN 0 2p

* CHOP 00, TRIM CODE 32
Rchop0 CHOP0 0 1k
Rchop1 CHOP1 0 1k
Rtrim0 TRIM0 0 1k
Rtrim1 TRIM1 0 1k
Rtrim2 TRIM2 0 1k
Rtrim3 TRIM3 0 1k
Rtrim4 TRIM4 0 1k
Rtrim5 TRIM5 DVDD 1k

* The sheet resistance of rsil that the run saw, so a run with rsil moved after the corner's library shows it.
.ac dec 40 1 1G
.meas ac rsil_ohm_sq param='rsh_rsil'

.control
set num_threads=1
save FBO FBI
run
wrdata regloop.dat v(FBO) v(FBI)
.endc

.end
