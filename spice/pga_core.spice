* cahpga analog core: bias, coarse and fine stages, offset DAC and comparator
* The logic connects at the line pins (T, M, B to the DAC, C and F to the stage taps, COMP_CLK and COMP_EN to the comparator).

* Estimated wire loads of the routes between blocks, 0.1 fF per um of the planned route.
* Benches that build the chain from its blocks place these beside them too.
.subckt pga_core_routes AVSS MIDP MIDN IDACP IDACN VOUTP VOUTN VCM VBN VBP IBDAC COMP_CLK COMP COMP_EN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ M0 M1 M2 M3 M4 M5 M6
+ B0 B1 B2
+ C0 C8 C16 C24 C32
+ F0 F2 F4 F6
cwmidp MIDP AVSS 15f                                          $ 150 um, coarse outputs to fine inputs
cwmidn MIDN AVSS 15f                                          $ 150 um
cwidacp IDACP AVSS 20f                                        $ 200 um, DAC to tap t32
cwidacn IDACN AVSS 20f                                        $ 200 um
cwvoutp VOUTP AVSS 15f                                        $ 150 um, fine outputs to comparator and pins
cwvoutn VOUTN AVSS 15f                                        $ 150 um
cwvcm VCM AVSS 30f                                            $ 300 um, bias to both op-amps
cwvbn VBN AVSS 40f                                            $ 400 um, bias to both op-amps and comparator
cwvbp VBP AVSS 40f                                            $ 400 um
cwibdac IBDAC AVSS 15f                                        $ 150 um, bias to DAC
cwclk COMP_CLK AVSS 10f                                       $ 100 um, logic clock gate to comparator
cwcomp COMP AVSS 15f                                          $ 150 um, comparator to logic
cwcompen COMP_EN AVSS 15f                                     $ 150 um, logic to comparator
cwt0 T0 AVSS 20f                                            $ 200 um
cwt1 T1 AVSS 20f                                            $ 200 um
cwt2 T2 AVSS 20f                                            $ 200 um
cwt3 T3 AVSS 20f                                            $ 200 um
cwt4 T4 AVSS 20f                                            $ 200 um
cwt5 T5 AVSS 20f                                            $ 200 um
cwt6 T6 AVSS 20f                                            $ 200 um
cwt7 T7 AVSS 20f                                            $ 200 um
cwt8 T8 AVSS 20f                                            $ 200 um
cwt9 T9 AVSS 20f                                            $ 200 um
cwt10 T10 AVSS 20f                                            $ 200 um
cwt11 T11 AVSS 20f                                            $ 200 um
cwt12 T12 AVSS 20f                                            $ 200 um
cwt13 T13 AVSS 20f                                            $ 200 um
cwt14 T14 AVSS 20f                                            $ 200 um
cwm0 M0 AVSS 20f                                             $ 200 um
cwm1 M1 AVSS 20f                                             $ 200 um
cwm2 M2 AVSS 20f                                             $ 200 um
cwm3 M3 AVSS 20f                                             $ 200 um
cwm4 M4 AVSS 20f                                             $ 200 um
cwm5 M5 AVSS 20f                                             $ 200 um
cwm6 M6 AVSS 20f                                             $ 200 um
cwb0 B0 AVSS 20f                                             $ 200 um
cwb1 B1 AVSS 20f                                             $ 200 um
cwb2 B2 AVSS 20f                                             $ 200 um
cwc0 C0 AVSS 15f                                            $ 150 um
cwc8 C8 AVSS 15f                                            $ 150 um
cwc16 C16 AVSS 15f                                            $ 150 um
cwc24 C24 AVSS 15f                                            $ 150 um
cwc32 C32 AVSS 15f                                            $ 150 um
cwf0 F0 AVSS 10f                                             $ 100 um
cwf2 F2 AVSS 10f                                             $ 100 um
cwf4 F4 AVSS 10f                                             $ 100 um
cwf6 F6 AVSS 10f                                             $ 100 um
.ends pga_core_routes

.subckt pga_core AVDD AVSS DVDD DVSS VINP VINN VOUTP VOUTN IREF COMP_CLK COMP COMP_EN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ M0 M1 M2 M3 M4 M5 M6
+ B0 B1 B2
+ C0 C8 C16 C24 C32
+ F0 F2 F4 F6

* bias and common mode
xbias AVDD AVSS IREF VCM VBN VBP IBDAC bias

* coarse stage, DAC injected at tap t32
xcoarse AVDD AVSS DVDD DVSS VINP VINN MIDP MIDN MIDP MIDN IDACP IDACN
+ C0 C8 C16 C24 C32 VCM VBN VBP coarse_stage

* fine stage drives the macro outputs
xfine AVDD AVSS DVDD DVSS MIDP MIDN VOUTP VOUTN
+ F0 F2 F4 F6 VCM VBN VBP fine_stage

* offset DAC
xdac AVDD AVSS DVDD DVSS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ M0 M1 M2 M3 M4 M5 M6
+ B0 B1 B2
+ IDACP IDACN IBDAC offset_dac

* comparator at the chain output
xcomp AVDD AVSS VOUTP VOUTN COMP_CLK COMP_EN COMP VBN VBP comparator

* route wire loads
xroutes AVSS MIDP MIDN IDACP IDACN VOUTP VOUTN VCM VBN VBP IBDAC COMP_CLK COMP COMP_EN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ M0 M1 M2 M3 M4 M5 M6
+ B0 B1 B2
+ C0 C8 C16 C24 C32
+ F0 F2 F4 F6 pga_core_routes

.ends pga_core
