* Betrim chop driver for the leg-source switches

.subckt chop_driver C1 C1B S1 S1B VREG VSS

* OVERLAP
* The level shifter pulls one output down before the other can rise, so inverting them gives gates that
* turn on before the other side turns off. The leg sources then never float at a CHOP1 edge.
XMP1 S1 C1B VREG VREG sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate up in about 3 ns at slow_cold
XMN1 S1 C1B VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weaker, the old gate falls 2 to 7 ns after the new one is up
XMP2 S1B C1 VREG VREG sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 S1B C1 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends chop_driver
