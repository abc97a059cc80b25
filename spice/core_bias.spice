* Betrim core bias

.subckt core_bias VREG VSS VBP VBPC VBNC

* NMOS CASCODE BIAS
XNR VBNC VBNC vbe VSS sg13_hv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 1/5 of the cascode W/L, source on a Vbe like the legs
XQR1 vbe vbe VSS VSS npn13G2 Nx=1 selft=0 $ 64 times the 1x density, adds about 0.1 V of leg Vds

* WILSON MIRROR
XPW wilson_input VBP VREG VREG sg13_hv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ half the core current
XNW1 wilson_input wilson_diode VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ wide, so VBPC keeps 0.24 V above the diode at fast_hot
XNW2 wilson_diode wilson_diode VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XNW3 VBPC wilson_input wilson_diode VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* PMOS CASCODE BIAS
* A diode of 1/5 the cascode W/L leaves the mirror only millivolts above vdsat at slow_cold and
* squeezes the side B cascode at fast_hot. The replica therefore has the cascode density, and 12 RU
* at half the core current drop 6 dVbe (0.28 to 0.39 V), which becomes the mirror Vds at every corner.
XRD1 VREG drop1 VSS rhigh w=2u l=16u
XRD2 drop1 drop2 VSS rhigh w=2u l=16u
XRD3 drop2 drop3 VSS rhigh w=2u l=16u
XRD4 drop3 drop4 VSS rhigh w=2u l=16u
XRD5 drop4 drop5 VSS rhigh w=2u l=16u
XRD6 drop5 drop6 VSS rhigh w=2u l=16u
XRD7 drop6 drop7 VSS rhigh w=2u l=16u
XRD8 drop7 drop8 VSS rhigh w=2u l=16u
XRD9 drop8 drop9 VSS rhigh w=2u l=16u
XRD10 drop9 drop10 VSS rhigh w=2u l=16u
XRD11 drop10 drop11 VSS rhigh w=2u l=16u
XRD12 drop11 replica VSS rhigh w=2u l=16u
XPR VBPC VBPC replica VREG sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half the cascode W/L, bulk at VREG like the cascodes

* START-UP
* The leg pulls VBP down until VBNC, the last bias to form, is up.
* Sensing VBP instead releases the leg before VBNC has formed, and the core then stays off.
* With the core off, leakage floats VBNC up to about 0.9 V at ss and 85 C, so the inverter switches
* at 1.34 to 1.41 V, midway to the 1.83 to 1.94 V of a running core.
XPI1 kick VBNC pullup VREG sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPI2 pullup VBNC VREG VREG sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI kick VBNC VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, kick below 15 mV once running, 80 nA at most
XNS VBP kick VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ start-up leg, below 1 pA once running

.ends core_bias
