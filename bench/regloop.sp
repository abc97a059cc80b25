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
Xsensor VREG 0 DVDD CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN 0 sensor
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

.control
set num_threads=1
save FBO FBI
ac dec 40 1 1G

* Loop gain is -FBO/FBI, so its phase starts near 0 deg.
let loop_gain = -v(FBO)/v(FBI)
let loop_gain_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover when loop_gain_db=0
meas ac crossover_phase find loop_phase at=crossover
let phase_margin = 180 + crossover_phase
echo "pm_deg = $&phase_margin"
echo "ugf_hz = $&crossover"
.endc

.end
