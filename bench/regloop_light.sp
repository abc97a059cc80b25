* Betrim regulator loop gain with its divider alone as load

.param vdd=3.0

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd_package 10
Ldd vdd_package VDD 1n
Vref vref_source 0 1.2
Rref vref_source VREF 10k

* LOOP OPENED AT FBO AND FBI
* The inductor closes the loop for the operating point only, and the capacitor carries the test signal into FBI.
Xregulator VDD 0 VREF VREG FBO FBI VDD 0 regulator
Lbreak FBO FBI 1G
Cinject inject FBI 1
Vinject inject 0 dc 0 ac 1

* LOAD
* VREG carries nothing but the regulator's own divider (about 2.4 uA), the lightest load it can see.
* With the core off the sensor still hangs about 2 pF on VREG near the crossover, but always together with
* 2.1 to 4.5 uA in its VOUTN and bleed dividers, which about doubles the pass device's gm. A block deck
* with the core held off gave 11 to 12 deg more margin than the divider alone, so the sensor is left out.

.control
set num_threads=1

* Nothing else draws from VDD, so this is the regulator's own current.
op
let regulator_current = -i(Vdd)*1e6
echo "ireg_ua = $&regulator_current"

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
