* Betrim supply rejection from VDD to VOUTP - VOUTN
.include ../spice/betrim.spice
.param vdd=3.0 dvdd=1.2

* PINS
* CHOP 00 and code 32, the ADC's 2 pF held on both outputs.
Vsup vdd_src 0 {vdd} AC 1
Rvdd vdd_src vdd_pkg 10
Lvdd vdd_pkg vdd 1n
Vref vref_src 0 1.2
Rvref vref_src vref 10k
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 100
Rchop0 0 chop0 1k
Rchop1 0 chop1 1k
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 dvdd trim5 1k
Ren dvdd en 1k
Xdut vdd 0 dvdd vref en chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 voutp voutn mode sdclk sdrst bs betrim
.include analog_pins.spice
Cadcp voutp 0 2p
Cadcn voutn 0 2p

.ac dec 20 1k 10meg
.control
run
let gain_db = db(v(voutp) - v(voutn))
wrdata psr.dat gain_db
meas ac out_db find gain_db at=100k
let rejection = -out_db
echo "psr_db = $&rejection"
.endc
.end
