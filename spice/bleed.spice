* Betrim bleed current sink

.subckt bleed VREG VSS IBL T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B VOUTP FBO FBI IREF

* Every device longer than 10 um is a series stack of units with one gate, because the kit's
* PCells stop at L = 10 um. Units are named A, B, ... from the drain.

* BIAS FROM IBL
XMN1 IBL IBL VSS VSS sg13_hv_nmos w=16u l=4u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ 16 units, IBL sits near 0.73 V
XMN2 VBP IBL VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/16 copy, about 0.29 uA
XMP1 VBP VBP VREG VREG sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 VCN VBP VREG VREG sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3A VCN VCN MN3_1 VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode, 0.5u/20u as 2 x 10 um in series, leaves about 0.39 V on the sink
XMN3B MN3_1 VCN VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DIVIDER
XRB1 VREG NB1 VSS bleed_string
XRB2 NB1 NB2 VSS bleed_string
XRB3 NB2 NB3 VSS bleed_string
XRB4 NB3 NB4 VSS bleed_string
XRB5 NB4 NB5 VSS bleed_string
XRB6 NB5 NB6 VSS bleed_string
XRB7 NB6 NB7 VSS bleed_string
XRB8 NB7 NB8 VSS bleed_string
XRB9 NB8 NB9 VSS bleed_string
XRB10 NB9 NB10 VSS bleed_string
XRB11 NB10 NB11 VSS bleed_string
XRB12 NB11 NB12 VSS bleed_string
XRB13 NB12 NB13 VSS bleed_string
XRB14 NB13 NB14 VSS bleed_string
XRB15 NB14 NB15 VSS bleed_string
XRB16 NB15 NB16 VSS bleed_string
XRB17 NB16 NB17 VSS bleed_string
XRB18 NB17 NB18 VSS bleed_string
XRB19 NB18 NB19 VSS bleed_string
XRB20 NB19 NB20 VSS bleed_string
XRB21 NB20 NB21 VSS bleed_string
XRB22 NB21 NB22 VSS bleed_string
XRB23 NB22 NB23 VSS bleed_string
XRB24 NB23 VDIV VSS bleed_string
XRA1 VDIV NA1 VSS bleed_string
XRA2 NA1 NA2 VSS bleed_string
XRA3 NA2 NA3 VSS bleed_string
XRA4 NA3 NA4 VSS bleed_string
XRA5 NA4 NA5 VSS bleed_string
XRA6 NA5 NA6 VSS bleed_string
XRA7 NA6 NA7 VSS bleed_string
XRA8 NA7 VSS VSS bleed_string

* OTA
XMP3 TAIL VBP VREG VREG sg13_hv_pmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ 4 copies of XMP1, about 1.2 uA of tail
XMP4 DA VDIV TAIL TAIL sg13_hv_pmos w=20u l=5u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ PMOS pair in weak inversion, 100 um2 each for 0.64 mV of sigma(Vos)
XMP5 DB FBI TAIL TAIL sg13_hv_pmos w=20u l=5u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ the inputs sit at 0.6 V, the drains 0.26 V or more below TAIL
XMN4A DA DA MN4_1 VSS sg13_hv_nmos w=1.5u l=9u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ long loads, 1.5u/18u as 2 x 9 um in series, strong inversion so their offset counts little
XMN4B MN4_1 DA VSS VSS sg13_hv_nmos w=1.5u l=9u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN5A DB DB MN5_1 VSS sg13_hv_nmos w=1.5u l=9u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN5B MN5_1 DB VSS VSS sg13_hv_nmos w=1.5u l=9u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN6A GATE DA MN6_1 VSS sg13_hv_nmos w=1.5u l=9u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN6B MN6_1 DA VSS VSS sg13_hv_nmos w=1.5u l=9u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN7A DM DB MN7_1 VSS sg13_hv_nmos w=1.5u l=9u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN7B MN7_1 DB VSS VSS sg13_hv_nmos w=1.5u l=9u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP6 DM DM VREG VREG sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong inversion, so its offset counts a fifth at the input
XMP7 GATE DM VREG VREG sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror output swings to 1.9 V for the follower gate
XC1 GATE VSS cap_cmim w=36u l=36u $ dominant pole, about 1.9 pF, unity gain near 0.47 MHz below the load poles
XC2 GATE VSS cparasitic c=5f $ estimated wire load

* R0 BRANCH
XMN8 FOLD GATE FBO VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower, wide for a low Vgs
* Ibleed at code 32 is about 105.5 uA divided by the count of RU in this string (tt).
XR0_1 FBO NR1 VSS rhigh w=2u l=16u
XR0_2 NR1 NR2 VSS rhigh w=2u l=16u
XR0_3 NR2 NR3 VSS rhigh w=2u l=16u
XR0_4 NR3 NR4 VSS rhigh w=2u l=16u
XR0_5 NR4 NR5 VSS rhigh w=2u l=16u
XR0_6 NR5 NR6 VSS rhigh w=2u l=16u
XR0_7 NR6 NR7 VSS rhigh w=2u l=16u
XR0_8 NR7 NR8 VSS rhigh w=2u l=16u
XR0_9 NR8 NR9 VSS rhigh w=2u l=16u
XR0_10 NR9 NR10 VSS rhigh w=2u l=16u
XR0_11 NR10 NR11 VSS rhigh w=2u l=16u
XR0_12 NR11 NR12 VSS rhigh w=2u l=16u
XR0_13 NR12 NR13 VSS rhigh w=2u l=16u
XR0_14 NR13 NR14 VSS rhigh w=2u l=16u
XR0_15 NR14 NR15 VSS rhigh w=2u l=16u
XR0_16 NR15 NR16 VSS rhigh w=2u l=16u
XR0_17 NR16 NR17 VSS rhigh w=2u l=16u
XR0_18 NR17 NR18 VSS rhigh w=2u l=16u
XR0_19 NR18 NR19 VSS rhigh w=2u l=16u
XR0_20 NR19 VSS VSS rhigh w=2u l=16u
XC3 FBO VSS cparasitic c=10f $ estimated wire load

* FOLD MIRROR
XMP8A FOLD FOLD MP8_1 VREG sg13_hv_pmos w=16u l=8u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ 16 fold units of 1u/24u, each 3 x 8 um in series, Vov about 0.4 V for a 0.13 % copy
XMP8B MP8_1 FOLD MP8_2 VREG sg13_hv_pmos w=16u l=8u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XMP8C MP8_2 FOLD VREG VREG sg13_hv_pmos w=16u l=8u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XMP9A SUM FOLD MP9_1 VREG sg13_hv_pmos w=16u l=8u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ base copy, 1:1
XMP9B MP9_1 FOLD MP9_2 VREG sg13_hv_pmos w=16u l=8u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XMP9C MP9_2 FOLD VREG VREG sg13_hv_pmos w=16u l=8u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XMP10A NDR FOLD MP10_1 VREG sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one fold unit, the 1/16 copy that feeds the DAC reference
XMP10B MP10_1 FOLD MP10_2 VREG sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP10C MP10_2 FOLD VREG VREG sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN9A NDR NDR MN9_1 VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u/40u as 4 x 10 um in series, so the DAC reference copies in strong inversion
XMN9B MN9_1 NDR MN9_2 VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN9C MN9_2 NDR MN9_3 VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN9D MN9_3 NDR VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN10A VBD NDR MN10_1 VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN10B MN10_1 NDR MN10_2 VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN10C MN10_2 NDR MN10_3 VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN10D MN10_3 NDR VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4 FOLD VSS cparasitic c=5f $ estimated wire load

* SINK MIRROR
XMN11 SUM VCN NI VSS sg13_hv_nmos w=20u l=4u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ low-voltage cascode
XMN12A NI SUM MN12_1 VSS sg13_hv_nmos w=20u l=8u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ 5u/32u fingers as 4 x 8 um in series, long for matching, Vds about 0.39 V
XMN12B MN12_1 SUM MN12_2 VSS sg13_hv_nmos w=20u l=8u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XMN12C MN12_2 SUM MN12_3 VSS sg13_hv_nmos w=20u l=8u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XMN12D MN12_3 SUM VSS VSS sg13_hv_nmos w=20u l=8u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XMN13 VOUTP VCN NO VSS sg13_hv_nmos w=40u l=4u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u $ rout above 600 MOhm at every corner
XMN14A NO SUM MN14_1 VSS sg13_hv_nmos w=40u l=8u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u $ 8 fingers of the XMN12 unit, so Ibleed is twice the sum
XMN14B MN14_1 SUM MN14_2 VSS sg13_hv_nmos w=40u l=8u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XMN14C MN14_2 SUM MN14_3 VSS sg13_hv_nmos w=40u l=8u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XMN14D MN14_3 SUM VSS VSS sg13_hv_nmos w=40u l=8u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XC5 SUM VSS cparasitic c=10f $ estimated wire load

* IREF REFERENCE
* Iref copies the fold ahead of the DAC. A copy of SUM would carry the DAC's current and move Iref with the code.
XMP19A IRD FOLD MP19_1 VREG sg13_hv_pmos w=4u l=8u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ 4 fold units, a quarter of the R0 current
XMP19B MP19_1 FOLD MP19_2 VREG sg13_hv_pmos w=4u l=8u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMP19C MP19_2 FOLD VREG VREG sg13_hv_pmos w=4u l=8u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMN27 IRD VCN NIR VSS sg13_hv_nmos w=6u l=5u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u $ 3 cascode units of 2u/5u, the density of XMN11
XMN28A NIR IRD MN28_1 VSS sg13_hv_nmos w=6u l=10u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u $ 3 units of 2u/40u as 4 x 10 um in series, the density of XMN12
XMN28B MN28_1 IRD MN28_2 VSS sg13_hv_nmos w=6u l=10u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XMN28C MN28_2 IRD MN28_3 VSS sg13_hv_nmos w=6u l=10u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XMN28D MN28_3 IRD VSS VSS sg13_hv_nmos w=6u l=10u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XC6 IRD VSS cparasitic c=5f $ estimated wire load

* IREF SINK
XMN29 IREF VCN NIS VSS sg13_hv_nmos w=74u l=5u ng=37 as=25.16p ad=25.16p ps=173.16u pd=173.16u $ 37 cascode units, so IREF holds its current down to 0.6 V
XMN30A NIS IRD MN30_1 VSS sg13_hv_nmos w=74u l=10u ng=37 as=25.16p ad=25.16p ps=173.16u pd=173.16u $ 37 units of the diode's, so Iref is 37/12 of the R0 current
XMN30B MN30_1 IRD MN30_2 VSS sg13_hv_nmos w=74u l=10u ng=37 as=25.16p ad=25.16p ps=173.16u pd=173.16u
XMN30C MN30_2 IRD MN30_3 VSS sg13_hv_nmos w=74u l=10u ng=37 as=25.16p ad=25.16p ps=173.16u pd=173.16u
XMN30D MN30_3 IRD VSS VSS sg13_hv_nmos w=74u l=10u ng=37 as=25.16p ad=25.16p ps=173.16u pd=173.16u

* TRIM DAC
XMP11 VBD VBD VREG VREG sg13_hv_pmos w=39u l=10u ng=39 as=13.26p ad=13.26p ps=104.52u pd=104.52u $ 39 units, so one unit is about 1/624 of the R0 current
XMP12 D0 VBD VREG VREG sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit, the LSB
XMP13 D1 VBD VREG VREG sg13_hv_pmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ 2 units
XMP14 D2 VBD VREG VREG sg13_hv_pmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ 4 units
XMP15 D3 VBD VREG VREG sg13_hv_pmos w=8u l=10u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ 8 units
XMP16 D4 VBD VREG VREG sg13_hv_pmos w=16u l=10u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ 16 units
XMP17 D5 VBD VREG VREG sg13_hv_pmos w=32u l=10u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u $ 32 units
XMP18 SUM VBD VREG VREG sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit always on, so that the nominal die reads code 32

* STEERING
XMN15 SUM T0 D0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN16 VSS T0B D0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN17 SUM T1 D1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN18 VSS T1B D1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN19 SUM T2 D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN20 VSS T2B D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN21 SUM T3 D3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN22 VSS T3B D3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN23 SUM T4 D4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN24 VSS T4B D4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN25 SUM T5 D5 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN26 VSS T5B D5 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends bleed

* Ten RU in series
.subckt bleed_string A B VSS
XR1 A N1 VSS rhigh w=2u l=16u
XR2 N1 N2 VSS rhigh w=2u l=16u
XR3 N2 N3 VSS rhigh w=2u l=16u
XR4 N3 N4 VSS rhigh w=2u l=16u
XR5 N4 N5 VSS rhigh w=2u l=16u
XR6 N5 N6 VSS rhigh w=2u l=16u
XR7 N6 N7 VSS rhigh w=2u l=16u
XR8 N7 N8 VSS rhigh w=2u l=16u
XR9 N8 N9 VSS rhigh w=2u l=16u
XR10 N9 B VSS rhigh w=2u l=16u
.ends bleed_string
