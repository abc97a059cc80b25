* Betrim enable input

.subckt enable EN ON ONB VDD VSS

* PIN PULL-DOWN
* About 4.4 MOhm holds EN at 0 when nothing drives it, and takes 0.27 uA from its driver at 1.2 V.
XRK1 EN keep1 VSS rhigh w=0.5u l=92u
XRK2 keep1 keep2 VSS rhigh w=0.5u l=92u
XRK3 keep2 keep3 VSS rhigh w=0.5u l=92u
XRK4 keep3 keep4 VSS rhigh w=0.5u l=92u
XRK5 keep4 keep5 VSS rhigh w=0.5u l=92u
XRK6 keep5 keep6 VSS rhigh w=0.5u l=92u
XRK7 keep6 keep7 VSS rhigh w=0.5u l=92u
XRK8 keep7 keep8 VSS rhigh w=0.5u l=92u
XRK9 keep8 keep9 VSS rhigh w=0.5u l=92u
XRK10 keep9 keep10 VSS rhigh w=0.5u l=92u
XRK11 keep10 keep11 VSS rhigh w=0.5u l=92u
XRK12 keep11 keep12 VSS rhigh w=0.5u l=92u
XRK13 keep12 keep13 VSS rhigh w=0.5u l=92u
XRK14 keep13 keep14 VSS rhigh w=0.5u l=92u
XRK15 keep14 keep15 VSS rhigh w=0.5u l=92u
XRK16 keep15 VSS VSS rhigh w=0.5u l=92u

* INPUT
* No latch: the pin pulls DOWN against a weak pull-up to VDD, so the macro is off whenever EN or DVDD is low.
XMN DOWN EN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ far stronger than the pull-up with 1.08 V of drive at slow_cold
XRU1 VDD up1 VSS rhigh w=0.5u l=92u
XRU2 up1 up2 VSS rhigh w=0.5u l=92u
XRU3 up2 up3 VSS rhigh w=0.5u l=92u
XRU4 up3 up4 VSS rhigh w=0.5u l=92u
XRU5 up4 up5 VSS rhigh w=0.5u l=92u
XRU6 up5 up6 VSS rhigh w=0.5u l=92u
XRU7 up6 up7 VSS rhigh w=0.5u l=92u
XRU8 up7 up8 VSS rhigh w=0.5u l=92u
XRU9 up8 up9 VSS rhigh w=0.5u l=92u
XRU10 up9 up10 VSS rhigh w=0.5u l=92u
XRU11 up10 up11 VSS rhigh w=0.5u l=92u
XRU12 up11 up12 VSS rhigh w=0.5u l=92u
XRU13 up12 up13 VSS rhigh w=0.5u l=92u
XRU14 up13 up14 VSS rhigh w=0.5u l=92u
XRU15 up14 up15 VSS rhigh w=0.5u l=92u
XRU16 up15 up16 VSS rhigh w=0.5u l=92u
XRU17 up16 up17 VSS rhigh w=0.5u l=92u
XRU18 up17 up18 VSS rhigh w=0.5u l=92u
XRU19 up18 up19 VSS rhigh w=0.5u l=92u
XRU20 up19 up20 VSS rhigh w=0.5u l=92u
XRU21 up20 up21 VSS rhigh w=0.5u l=92u
XRU22 up21 up22 VSS rhigh w=0.5u l=92u
XRU23 up22 up23 VSS rhigh w=0.5u l=92u
XRU24 up23 up24 VSS rhigh w=0.5u l=92u
XRU25 up24 up25 VSS rhigh w=0.5u l=92u
XRU26 up25 up26 VSS rhigh w=0.5u l=92u
XRU27 up26 up27 VSS rhigh w=0.5u l=92u
XRU28 up27 up28 VSS rhigh w=0.5u l=92u
XRU29 up28 up29 VSS rhigh w=0.5u l=92u
XRU30 up29 up30 VSS rhigh w=0.5u l=92u
XRU31 up30 up31 VSS rhigh w=0.5u l=92u
XRU32 up31 up32 VSS rhigh w=0.5u l=92u
XRU33 up32 up33 VSS rhigh w=0.5u l=92u
XRU34 up33 up34 VSS rhigh w=0.5u l=92u
XRU35 up34 up35 VSS rhigh w=0.5u l=92u
XRU36 up35 up36 VSS rhigh w=0.5u l=92u
XRU37 up36 up37 VSS rhigh w=0.5u l=92u
XRU38 up37 up38 VSS rhigh w=0.5u l=92u
XRU39 up38 up39 VSS rhigh w=0.5u l=92u
XRU40 up39 DOWN VSS rhigh w=0.5u l=92u

* SUPPLY RAMP
* DOWN lags VDD through the pull-up while VDD ramps, and ON rose to 1.08 V during a 10 us ramp at tt, which
* started the regulator. The capacitor holds DOWN near VDD and the first inverter is skewed low, so ON stays
* under 0.2 V for ramps of 1 to 10 us.
XCU VDD DOWN cap_cmim w=8u l=8u $ about 0.1 pF

* BUFFERS
XMP1 ON DOWN VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, ON still rises in 25 ns
XMN1 ON DOWN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds ON low while DOWN lags
XMP2 ONB ON VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 ONB ON VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRING
XC1 ON VSS cparasitic c=10f $ estimated wire load
XC2 ONB VSS cparasitic c=20f $ estimated wire load

.ends enable
