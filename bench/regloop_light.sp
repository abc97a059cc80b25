* Betrim regulator loop gain before the core starts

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

* LOOP OPENED AT FBO AND FBI
* The inductor closes the loop for the operating point only, and the capacitor carries the test signal into FBI.
Xregulator VDD 0 VREF VREG FBO FBI VDD 0 regulator
Lbreak FBO FBI 1G
Cinject inject FBI 1
Vinject inject 0 dc 0 ac 1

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

* CORE HELD OFF
* The mirror gate line VBP is tied to VREG, which is where it sits before the core starts, so the mirror and
* every copy carry no current. The leg drains (VBPO) are left on their own net, because joining them to VREG
* would feed the legs past the mirror. The start-up leg still pulls on VBP and draws its current from VREG.
Xdriver C1 C1B S1 S1B VREG 0 chop_driver
Xcore VREG 0 C0 C0B C1 C1B S1 S1B legs_open VREG VBPC VBNC VO IBL ptat_core
Xbias VREG 0 VREG VBPC VBNC core_bias

* BLEED AND OUTPUT
Xbleed VREG 0 IBL T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B VO R0TOP R0TOP IREF bleed
Xoutput VO VOUTP VOUTN VREG 0 0 0 VREG output_stage
Cvoutp VOUTP 0 2p
Cvoutn VOUTN 0 2p

.control
set num_threads=1

* LOAD ON VREG
op
let supply_current = -i(Vdd)*1e6
let leg_current = @n.xbias.xns.nsg13_hv_nmos[ids]*1e6
echo "idd_ua = $&supply_current"
echo "startup_leg_ua = $&leg_current"
echo "vreg_v = $&v(VREG)"

save FBO FBI
ac dec 40 1 1G
wrdata regloop_light.dat v(FBO) v(FBI)
.endc

.end
