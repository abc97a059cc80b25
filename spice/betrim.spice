* Betrim macro

.include sensor.spice

.subckt betrim VDD VSS DVDD VREF CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN

* REGULATOR
* The loop closes here, at its port pair. ON and ONB tied to VDD and VSS hold the regulator on.
XREG VDD VSS VREF VREG FB FB VDD VSS regulator

XSENSOR VREG VSS DVDD CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN sensor

.ends betrim
