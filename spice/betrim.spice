* Betrim macro

.include sensor.spice

.subckt betrim VDD VSS DVDD VREF EN CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN MODE SDCLK SDRST BS

* ENABLE
XEN EN ON ONB VDD VSS enable

* REGULATOR
* The loop closes here, at its port pair.
XREG VDD VSS VREF VREG FB FB ON ONB regulator

XSENSOR VREG VSS DVDD CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN ONB MODE SDCLK SDRST BS sensor

.ends betrim
