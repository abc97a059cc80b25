* Betrim start-up from a 10 us supply ramp
.include ../spice/betrim.spice
.include betrim_tb.spice
.include sequencer.spice
.param vdd=3.0 dvdd=1.2 code=32

* RAMPS
* VDD and the bandgap reference rise together in 10 us while the chop clock runs.
Vsup vdd_src 0 PWL(0 0 10u {vdd})
Vref vref_src 0 PWL(0 0 10u 1.2)

* The slowest start-up (slow_cold, -20 C) settles by 45 us, so the run ends two readings past the 50 us
* limit, with the leg's residual taken on a running core.
.tran 50n 60.05u
.control
save capp capn sample_valid avg_valid vdd xdut.vreg @n.xdut.xsensor.xbias.xns.nsg13_hv_nmos[ids]
run
wrdata startup.dat v(capp) v(capn) v(sample_valid) v(avg_valid)
wrdata startup_rails.dat v(vdd) v(xdut.vreg)
meas tran leg_amps avg @n.xdut.xsensor.xbias.xns.nsg13_hv_nmos[ids] from=50u to=60u
let leg_residual_na = abs(leg_amps) * 1e9
echo "leg_residual_na = $&leg_residual_na"
.endc
.end
