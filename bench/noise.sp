* Betrim output noise, VOUTP - VOUTN with the ADC's 2 pF held on both outputs
.include ../spice/betrim.spice
.param vdd=3.0 dvdd=1.2

* PINS
* CHOP 00 and code 32.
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

* KLU gives wrong noise, so the sparse solver is used.
.option sparse
.noise v(voutp, voutn) Vsup dec 20 1 100meg
.control
set num_threads=1
run
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
