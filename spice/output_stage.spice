* Betrim output stage

.subckt output_stage VO VOUTP VOUTN VREG VSS ONB MD MDB

* ROUT
* 20.75 RU from VO to VSS, so N x Rout/Rptat = 41.5, which sets 8.0 mV/C with N = 2 and Rptat = 1 RU
XRO1 VO rout1 VSS rhigh w=2u l=16u
XRO2 rout1 rout2 VSS rhigh w=2u l=16u
XRO3 rout2 rout3 VSS rhigh w=2u l=16u
XRO4 rout3 rout4 VSS rhigh w=2u l=16u
XRO5 rout4 rout5 VSS rhigh w=2u l=16u
XRO6 rout5 rout6 VSS rhigh w=2u l=16u
XRO7 rout6 rout7 VSS rhigh w=2u l=16u
XRO8 rout7 rout8 VSS rhigh w=2u l=16u
XRO9 rout8 rout9 VSS rhigh w=2u l=16u
XRO10 rout9 rout10 VSS rhigh w=2u l=16u
XRO11 rout10 rout11 VSS rhigh w=2u l=16u
XRO12 rout11 rout12 VSS rhigh w=2u l=16u
XRO13 rout12 rout13 VSS rhigh w=2u l=16u
XRO14 rout13 rout14 VSS rhigh w=2u l=16u
XRO15 rout14 rout15 VSS rhigh w=2u l=16u
XRO16 rout15 rout16 VSS rhigh w=2u l=16u
XRO17 rout16 rout17 VSS rhigh w=2u l=16u
XRO18 rout17 rout18 VSS rhigh w=2u l=16u
XRO19 rout18 rout19 VSS rhigh w=2u l=16u
XRO20 rout19 rout20 VSS rhigh w=2u l=16u
* Three RU in series, in parallel with one, make the last 0.75 RU.
XRO21 rout20 rlow VSS rhigh w=2u l=16u
XRO22 rout20 rout22 VSS rhigh w=2u l=16u
XRO23 rout22 rout23 VSS rhigh w=2u l=16u
XRO24 rout23 rlow VSS rhigh w=2u l=16u

* VOUTN DIVIDER
* 73 RU over 20 RU: 0.2151 of VREG, 2.2 uA, 189 kOhm seen by the ADC
XRD1 divtop div1 VSS rhigh w=2u l=16u
XRD2 div1 div2 VSS rhigh w=2u l=16u
XRD3 div2 div3 VSS rhigh w=2u l=16u
XRD4 div3 div4 VSS rhigh w=2u l=16u
XRD5 div4 div5 VSS rhigh w=2u l=16u
XRD6 div5 div6 VSS rhigh w=2u l=16u
XRD7 div6 div7 VSS rhigh w=2u l=16u
XRD8 div7 div8 VSS rhigh w=2u l=16u
XRD9 div8 div9 VSS rhigh w=2u l=16u
XRD10 div9 div10 VSS rhigh w=2u l=16u
XRD11 div10 div11 VSS rhigh w=2u l=16u
XRD12 div11 div12 VSS rhigh w=2u l=16u
XRD13 div12 div13 VSS rhigh w=2u l=16u
XRD14 div13 div14 VSS rhigh w=2u l=16u
XRD15 div14 div15 VSS rhigh w=2u l=16u
XRD16 div15 div16 VSS rhigh w=2u l=16u
XRD17 div16 div17 VSS rhigh w=2u l=16u
XRD18 div17 div18 VSS rhigh w=2u l=16u
XRD19 div18 div19 VSS rhigh w=2u l=16u
XRD20 div19 div20 VSS rhigh w=2u l=16u
XRD21 div20 div21 VSS rhigh w=2u l=16u
XRD22 div21 div22 VSS rhigh w=2u l=16u
XRD23 div22 div23 VSS rhigh w=2u l=16u
XRD24 div23 div24 VSS rhigh w=2u l=16u
XRD25 div24 div25 VSS rhigh w=2u l=16u
XRD26 div25 div26 VSS rhigh w=2u l=16u
XRD27 div26 div27 VSS rhigh w=2u l=16u
XRD28 div27 div28 VSS rhigh w=2u l=16u
XRD29 div28 div29 VSS rhigh w=2u l=16u
XRD30 div29 div30 VSS rhigh w=2u l=16u
XRD31 div30 div31 VSS rhigh w=2u l=16u
XRD32 div31 div32 VSS rhigh w=2u l=16u
XRD33 div32 div33 VSS rhigh w=2u l=16u
XRD34 div33 div34 VSS rhigh w=2u l=16u
XRD35 div34 div35 VSS rhigh w=2u l=16u
XRD36 div35 div36 VSS rhigh w=2u l=16u
XRD37 div36 div37 VSS rhigh w=2u l=16u
XRD38 div37 div38 VSS rhigh w=2u l=16u
XRD39 div38 div39 VSS rhigh w=2u l=16u
XRD40 div39 div40 VSS rhigh w=2u l=16u
XRD41 div40 div41 VSS rhigh w=2u l=16u
XRD42 div41 div42 VSS rhigh w=2u l=16u
XRD43 div42 div43 VSS rhigh w=2u l=16u
XRD44 div43 div44 VSS rhigh w=2u l=16u
XRD45 div44 div45 VSS rhigh w=2u l=16u
XRD46 div45 div46 VSS rhigh w=2u l=16u
XRD47 div46 div47 VSS rhigh w=2u l=16u
XRD48 div47 div48 VSS rhigh w=2u l=16u
XRD49 div48 div49 VSS rhigh w=2u l=16u
XRD50 div49 div50 VSS rhigh w=2u l=16u
XRD51 div50 div51 VSS rhigh w=2u l=16u
XRD52 div51 div52 VSS rhigh w=2u l=16u
XRD53 div52 div53 VSS rhigh w=2u l=16u
XRD54 div53 div54 VSS rhigh w=2u l=16u
XRD55 div54 div55 VSS rhigh w=2u l=16u
XRD56 div55 div56 VSS rhigh w=2u l=16u
XRD57 div56 div57 VSS rhigh w=2u l=16u
XRD58 div57 div58 VSS rhigh w=2u l=16u
XRD59 div58 div59 VSS rhigh w=2u l=16u
XRD60 div59 div60 VSS rhigh w=2u l=16u
XRD61 div60 div61 VSS rhigh w=2u l=16u
XRD62 div61 div62 VSS rhigh w=2u l=16u
XRD63 div62 div63 VSS rhigh w=2u l=16u
XRD64 div63 div64 VSS rhigh w=2u l=16u
XRD65 div64 div65 VSS rhigh w=2u l=16u
XRD66 div65 div66 VSS rhigh w=2u l=16u
XRD67 div66 div67 VSS rhigh w=2u l=16u
XRD68 div67 div68 VSS rhigh w=2u l=16u
XRD69 div68 div69 VSS rhigh w=2u l=16u
XRD70 div69 div70 VSS rhigh w=2u l=16u
XRD71 div70 div71 VSS rhigh w=2u l=16u
XRD72 div71 div72 VSS rhigh w=2u l=16u
XRDC div72 VOUTN VSS rhigh w=2u l=16u $ 73rd RU centres the nominal die on code 32 at tt
XRD73 VOUTN div73 VSS rhigh w=2u l=16u
XRD74 div73 div74 VSS rhigh w=2u l=16u
XRD75 div74 div75 VSS rhigh w=2u l=16u
XRD76 div75 div76 VSS rhigh w=2u l=16u
XRD77 div76 div77 VSS rhigh w=2u l=16u
XRD78 div77 div78 VSS rhigh w=2u l=16u
XRD79 div78 div79 VSS rhigh w=2u l=16u
XRD80 div79 div80 VSS rhigh w=2u l=16u
XRD81 div80 div81 VSS rhigh w=2u l=16u
XRD82 div81 div82 VSS rhigh w=2u l=16u
XRD83 div82 div83 VSS rhigh w=2u l=16u
XRD84 div83 div84 VSS rhigh w=2u l=16u
XRD85 div84 div85 VSS rhigh w=2u l=16u
XRD86 div85 div86 VSS rhigh w=2u l=16u
XRD87 div86 div87 VSS rhigh w=2u l=16u
XRD88 div87 div88 VSS rhigh w=2u l=16u
XRD89 div88 div89 VSS rhigh w=2u l=16u
XRD90 div89 div90 VSS rhigh w=2u l=16u
XRD91 div90 div91 VSS rhigh w=2u l=16u
XRD92 div91 VSS VSS rhigh w=2u l=16u

* MODE SWITCHES
* MD is high in the digital mode. The pin switch carries no DC current in the analog mode, and in the
* digital mode it keeps the ADC's sampling charge off VO, which is then the integrator's summing node.
XMS1 rlow MDB VSS VSS sg13_hv_nmos w=200u l=0.6u ng=20 as=68p ad=68p ps=413.6u pd=413.6u $ opens Rout in the digital mode, 9 to 16 Ohm against 249 kOhm
XMS2 divtop MD VREG VREG sg13_hv_pmos w=80u l=0.4u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u $ at VREG's end, so VOUTN falls to VSS when off, and the ratio moves under 0.06 mV
XMS3 VO MDB VOUTP VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pin switch, 0.9 to 5.7 kOhm over 0.4 to 1.6 V with XMS4
XMS4 VO MD VOUTP VREG sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS half, for the top of the output range
XMS5 VOUTP MD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the pin at VSS in the digital mode

* OFF-MODE PULL-DOWNS
* Driven from the VDD domain, because VREG is down in the off mode.
XMO1 VOUTP ONB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2 VOUTN ONB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
XCW1 VOUTP VSS cparasitic c=20f $ estimated wire load, VOUTP to the macro edge
XCW2 VOUTN VSS cparasitic c=20f $ estimated wire load, VOUTN to the macro edge

.ends output_stage
