* Betrim sensor, every block on VREG

.subckt sensor VREG VSS DVDD CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN ONB MODE SDCLK SDRST BS

* LEVEL SHIFTERS
XLS0 CHOP0 C0 C0B DVDD VREG VSS level_shifter
XLS1 CHOP1 C1 C1B DVDD VREG VSS level_shifter
XLS2 TRIM0 T0 T0B DVDD VREG VSS level_shifter
XLS3 TRIM1 T1 T1B DVDD VREG VSS level_shifter
XLS4 TRIM2 T2 T2B DVDD VREG VSS level_shifter
XLS5 TRIM3 T3 T3B DVDD VREG VSS level_shifter
XLS6 TRIM4 T4 T4B DVDD VREG VSS level_shifter
XLS7 TRIM5 T5 T5B DVDD VREG VSS level_shifter
XLS8 MODE MD MDB DVDD VREG VSS level_shifter

* CORE
* The core's loop closes here, at its port pair VBPO and VBP.
XDRV C1 C1B S1 S1B VREG VSS chop_driver
XCORE VREG VSS C0 C0B C1 C1B S1 S1B VBP VBP VBPC VBNC VO IBL ptat_core
XBIAS VREG VSS VBP VBPC VBNC core_bias

* BLEED
* The bleed loop closes here, at its port pair. IREF, SDCLK, SDRST and BS stay open until the modulator
* joins them.
XBLEED VREG VSS IBL T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B VO R0TOP R0TOP IREF bleed

* OUTPUT
XOUT VO VOUTP VOUTN VREG VSS ONB MD MDB output_stage

.ends sensor
