* Betrim level shifter

.subckt level_shifter IN OUT OUTB DVDD VREG VSS

* INPUT INVERTER
XMP1 INB IN DVDD DVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH
XMN2 OUTB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, sees only 1.08 V of gate drive at slow_cold
XMN3 OUT INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 OUTB OUT VREG VREG sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so the pull-down wins
XMP3 OUT OUTB VREG VREG sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC1 OUT VSS cparasitic c=5f $ estimated wire load
XC2 OUTB VSS cparasitic c=5f $ estimated wire load

.ends level_shifter
