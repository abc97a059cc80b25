* Betrim bleed loop gain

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

* REGULATOR
Xregulator VDD 0 VREF VREG REGFB REGFB VDD 0 regulator

* CHOP 00, TRIM CODE 32
Rchop0 CHOP0 0 1k
Rchop1 CHOP1 0 1k
Rtrim0 TRIM0 0 1k
Rtrim1 TRIM1 0 1k
Rtrim2 TRIM2 0 1k
Rtrim3 TRIM3 0 1k
Rtrim4 TRIM4 0 1k
Rtrim5 TRIM5 DVDD 1k

* LEVEL SHIFTERS
Xshift_chop0 CHOP0 C0 C0B DVDD VREG 0 level_shifter
Xshift_chop1 CHOP1 C1 C1B DVDD VREG 0 level_shifter
Xshift_trim0 TRIM0 T0 T0B DVDD VREG 0 level_shifter
Xshift_trim1 TRIM1 T1 T1B DVDD VREG 0 level_shifter
Xshift_trim2 TRIM2 T2 T2B DVDD VREG 0 level_shifter
Xshift_trim3 TRIM3 T3 T3B DVDD VREG 0 level_shifter
Xshift_trim4 TRIM4 T4 T4B DVDD VREG 0 level_shifter
Xshift_trim5 TRIM5 T5 T5B DVDD VREG 0 level_shifter

* CORE
* The nets between ptat_core and core_bias (VBP VBPC VBNC here) must match their subcircuits at join.
Xdriver C1 C1B S1 S1B VREG 0 chop_driver
Xcore VREG 0 C0 C0B C1 C1B S1 S1B VBP VBP VBPC VBNC VO IBL ptat_core
Xbias VREG 0 VBP VBPC VBNC core_bias

* OUTPUT
Xoutput VO VOUTP VOUTN VREG 0 0 0 VREG output_stage
Cvoutp VOUTP 0 2p
Cvoutn VOUTN 0 2p

* BLEED, LOOP OPENED AT FBO AND FBI
* The inductor closes the loop for the operating point only, and the capacitor carries the test signal into FBI.
Xbleed VREG 0 IBL T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B VO FBO FBI IREF bleed
Lbreak FBO FBI 1G
* Without the nodeset the operating point fails at slow_cold and falls back to a transient op,
* which takes minutes through the 1 GH inductor.
.nodeset v(VREG)=2.4 v(FBO)=0.6 v(FBI)=0.6
Cinject inject FBI 1
Vinject inject 0 dc 0 ac 1

* The sheet resistance of rsil that the run saw, so a run with rsil moved after the corner's library shows it.
.ac dec 40 1 1G
.meas ac rsil_ohm_sq param='rsh_rsil'

.control
set num_threads=1
save FBO FBI
run
wrdata bleedloop.dat v(FBO) v(FBI)
.endc

.end
