* Betrim regulator

.subckt regulator VDD VSS VREF VREG FBO FBI ON ONB

* BIAS
* The bias current follows VDD and the rhigh corner (0.6 to 1.8 uA). Only the pair's gm moves with it, because the pair is mirror-loaded.
XMS bias0 ONB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts the bias in the off mode
XRB1 bias0 bias1 VSS rhigh w=0.5u l=92u $ 8 x 272 kOhm, about 1 uA at 3.0 V
XRB2 bias1 bias2 VSS rhigh w=0.5u l=92u
XRB3 bias2 bias3 VSS rhigh w=0.5u l=92u
XRB4 bias3 bias4 VSS rhigh w=0.5u l=92u
XRB5 bias4 bias5 VSS rhigh w=0.5u l=92u
XRB6 bias5 bias6 VSS rhigh w=0.5u l=92u
XRB7 bias6 bias7 VSS rhigh w=0.5u l=92u
XRB8 bias7 nbias VSS rhigh w=0.5u l=92u
XMB nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT tail nbias VSS VSS sg13_hv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 x bias, tail sits at 0.39 V at slow_cold

* INPUT PAIR
XM1 mirror FBI tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion for gm per uA
XM2 gate VREF tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* MIRROR
XM3 mirror mirror VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for rout and matching
XM4 gate mirror VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PASS
XMP VREG gate VDD VDD sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ short for a small gate pole, 12 mV dropout at 85 uA, slow_cold

* COMPENSATION
* Rz sits on the VREG side of Cc. Its rsil has 0.23 pF to the substrate, which on the pass gate holds the
* gate towards VSS rather than VDD and costs 2.7 dB of supply rejection at 100 kHz.
XRZ VREG zero VSS rsil w=0.5u l=100u b=23 $ serpentine, about 33 kOhm, twice 1/gm of the pass device with the divider alone
XCC zero gate cap_cmim w=19u l=19u $ 0.54 pF
XCB VREG VSS cap_cmim w=30u l=30u $ 1.35 pF, more lowers the output pole
* Cff cancels the pole of the 240 kOhm tap with the pair's gate. Without it the phase margin drops by about 20 deg.
XCF VREG FBO cap_cmim w=12u l=12u $ 0.22 pF

* DIVIDER
* 40 RU over 40 RU, VREG = 2 x VREF, 2.5 uA
XR2_1 VREG upper1 VSS rhigh w=2u l=16u
XR2_2 upper1 upper2 VSS rhigh w=2u l=16u
XR2_3 upper2 upper3 VSS rhigh w=2u l=16u
XR2_4 upper3 upper4 VSS rhigh w=2u l=16u
XR2_5 upper4 upper5 VSS rhigh w=2u l=16u
XR2_6 upper5 upper6 VSS rhigh w=2u l=16u
XR2_7 upper6 upper7 VSS rhigh w=2u l=16u
XR2_8 upper7 upper8 VSS rhigh w=2u l=16u
XR2_9 upper8 upper9 VSS rhigh w=2u l=16u
XR2_10 upper9 upper10 VSS rhigh w=2u l=16u
XR2_11 upper10 upper11 VSS rhigh w=2u l=16u
XR2_12 upper11 upper12 VSS rhigh w=2u l=16u
XR2_13 upper12 upper13 VSS rhigh w=2u l=16u
XR2_14 upper13 upper14 VSS rhigh w=2u l=16u
XR2_15 upper14 upper15 VSS rhigh w=2u l=16u
XR2_16 upper15 upper16 VSS rhigh w=2u l=16u
XR2_17 upper16 upper17 VSS rhigh w=2u l=16u
XR2_18 upper17 upper18 VSS rhigh w=2u l=16u
XR2_19 upper18 upper19 VSS rhigh w=2u l=16u
XR2_20 upper19 upper20 VSS rhigh w=2u l=16u
XR2_21 upper20 upper21 VSS rhigh w=2u l=16u
XR2_22 upper21 upper22 VSS rhigh w=2u l=16u
XR2_23 upper22 upper23 VSS rhigh w=2u l=16u
XR2_24 upper23 upper24 VSS rhigh w=2u l=16u
XR2_25 upper24 upper25 VSS rhigh w=2u l=16u
XR2_26 upper25 upper26 VSS rhigh w=2u l=16u
XR2_27 upper26 upper27 VSS rhigh w=2u l=16u
XR2_28 upper27 upper28 VSS rhigh w=2u l=16u
XR2_29 upper28 upper29 VSS rhigh w=2u l=16u
XR2_30 upper29 upper30 VSS rhigh w=2u l=16u
XR2_31 upper30 upper31 VSS rhigh w=2u l=16u
XR2_32 upper31 upper32 VSS rhigh w=2u l=16u
XR2_33 upper32 upper33 VSS rhigh w=2u l=16u
XR2_34 upper33 upper34 VSS rhigh w=2u l=16u
XR2_35 upper34 upper35 VSS rhigh w=2u l=16u
XR2_36 upper35 upper36 VSS rhigh w=2u l=16u
XR2_37 upper36 upper37 VSS rhigh w=2u l=16u
XR2_38 upper37 upper38 VSS rhigh w=2u l=16u
XR2_39 upper38 upper39 VSS rhigh w=2u l=16u
XR2_40 upper39 FBO VSS rhigh w=2u l=16u
XR1_1 FBO lower1 VSS rhigh w=2u l=16u
XR1_2 lower1 lower2 VSS rhigh w=2u l=16u
XR1_3 lower2 lower3 VSS rhigh w=2u l=16u
XR1_4 lower3 lower4 VSS rhigh w=2u l=16u
XR1_5 lower4 lower5 VSS rhigh w=2u l=16u
XR1_6 lower5 lower6 VSS rhigh w=2u l=16u
XR1_7 lower6 lower7 VSS rhigh w=2u l=16u
XR1_8 lower7 lower8 VSS rhigh w=2u l=16u
XR1_9 lower8 lower9 VSS rhigh w=2u l=16u
XR1_10 lower9 lower10 VSS rhigh w=2u l=16u
XR1_11 lower10 lower11 VSS rhigh w=2u l=16u
XR1_12 lower11 lower12 VSS rhigh w=2u l=16u
XR1_13 lower12 lower13 VSS rhigh w=2u l=16u
XR1_14 lower13 lower14 VSS rhigh w=2u l=16u
XR1_15 lower14 lower15 VSS rhigh w=2u l=16u
XR1_16 lower15 lower16 VSS rhigh w=2u l=16u
XR1_17 lower16 lower17 VSS rhigh w=2u l=16u
XR1_18 lower17 lower18 VSS rhigh w=2u l=16u
XR1_19 lower18 lower19 VSS rhigh w=2u l=16u
XR1_20 lower19 lower20 VSS rhigh w=2u l=16u
XR1_21 lower20 lower21 VSS rhigh w=2u l=16u
XR1_22 lower21 lower22 VSS rhigh w=2u l=16u
XR1_23 lower22 lower23 VSS rhigh w=2u l=16u
XR1_24 lower23 lower24 VSS rhigh w=2u l=16u
XR1_25 lower24 lower25 VSS rhigh w=2u l=16u
XR1_26 lower25 lower26 VSS rhigh w=2u l=16u
XR1_27 lower26 lower27 VSS rhigh w=2u l=16u
XR1_28 lower27 lower28 VSS rhigh w=2u l=16u
XR1_29 lower28 lower29 VSS rhigh w=2u l=16u
XR1_30 lower29 lower30 VSS rhigh w=2u l=16u
XR1_31 lower30 lower31 VSS rhigh w=2u l=16u
XR1_32 lower31 lower32 VSS rhigh w=2u l=16u
XR1_33 lower32 lower33 VSS rhigh w=2u l=16u
XR1_34 lower33 lower34 VSS rhigh w=2u l=16u
XR1_35 lower34 lower35 VSS rhigh w=2u l=16u
XR1_36 lower35 lower36 VSS rhigh w=2u l=16u
XR1_37 lower36 lower37 VSS rhigh w=2u l=16u
XR1_38 lower37 lower38 VSS rhigh w=2u l=16u
XR1_39 lower38 lower39 VSS rhigh w=2u l=16u
XR1_40 lower39 VSS VSS rhigh w=2u l=16u

* POWER-DOWN
* With the bias cut the pass gate is pulled to VDD, and only then can the weak device discharge VREG.
XMU gate ON VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD VREG ONB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, a few uA

* WIRING
XCW1 gate VSS cparasitic c=20f $ estimated wire load
XCW2 FBO VSS cparasitic c=10f $ estimated wire load
XCW3 VREG VSS cparasitic c=50f $ estimated wire load

.ends regulator
