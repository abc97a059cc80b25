* Betrim PTAT core loop gain, CHOP 00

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

* CORE, LOOP OPENED AT VBPO AND VBP
* VBPO is the driving side (leg and cascode drains) and VBP the load side (mirror gates and core_bias).
* Both sides keep their own loads, so the gain comes from a voltage and a current injection at the split.
Xdriver C1 C1B S1 S1B VREG 0 chop_driver
Xcore VREG 0 C0 C0B C1 C1B S1 S1B VBPO VBP VBPC VBNC VO IBL ptat_core
Xbias VREG 0 VBP VBPC VBNC core_bias
Vprobe VBP VBPO dc 0 ac 1
Iprobe 0 VBPO dc 0 ac 0

* BLEED AND OUTPUT
Xbleed VREG 0 IBL T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B VO R0TOP R0TOP IREF bleed
Xoutput VO VOUTP VOUTN VREG 0 0 0 VREG output_stage
Cvoutp VOUTP 0 2p
Cvoutn VOUTN 0 2p

.control
set num_threads=1
save VBPO VBP Vprobe#branch
ac dec 40 10 1G
wrdata coreloop_voltage.dat v(VBPO) v(VBP)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10 1G
* The probe's branch current flows from VBP to VBPO; the post script wants it from VBPO to VBP.
let probe_current = -i(Vprobe)
wrdata coreloop_current.dat probe_current
.endc

.end
