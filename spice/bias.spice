* cahpga bias lines and common-mode reference

.subckt bias AVDD AVSS IREF VCM VBN VBP IBDAC

* NMOS line
xdn IREF IREF AVSS AVSS sg13_lv_nmos w=4u l=1u                $ reference finger, 10 uA
xfn IREF VBN AVSS rsil w=0.5u l=700u                          $ 9.6 kohm, filters IREF with xcn
xcn VBN AVSS cap_cmim w=20u l=20u                             $ 0.6 pF

* PMOS line, held to AVDD
xsp VBP VBN AVSS AVSS sg13_lv_nmos w=4u l=1u                  $ one VBN finger
xdp VBP VBP AVDD AVDD sg13_lv_pmos w=16u l=1u                 $ reference finger, 10 uA, low vdsat for the op-amp loads
xcp AVDD VBP cap_cmim w=20u l=20u                             $ 0.6 pF to AVDD only

* DAC reference current
* The op-amp sinks kick VBN by about 9 mV when the outputs leave clipping, and the DAC
* gate line takes 1 us to recover from the charge that a kicked sink pulls from it.
* The sink therefore has its own filter from the reference diode, so only the part of
* the kick that reaches the diode through xfn gets to it.
xfd IREF VBDAC AVSS rsil w=0.5u l=700u                        $ 9.6 kohm, same filter as VBN
xcd2 VBDAC AVSS cap_cmim w=20u l=20u                          $ 0.6 pF
xsd IBDAC VBDAC AVSS AVSS sg13_lv_nmos w=4.4u l=1u            $ 1.1 reference fingers, 11 uA

* estimated wire loads, 0.1 fF per um of the planned route
cwvcm VCM AVSS 4f                                             $ 40 um, divider to its capacitors
cwvbn VBN AVSS 3f                                             $ 30 um
cwvbp VBP AVSS 3f                                             $ 30 um
cwvbdac VBDAC AVSS 2f                                         $ 20 um

* VCM divider, decoupled to both rails so it stays at AVDD/2
xru AVDD VCM AVSS rsil w=0.5u l=3500u                         $ 48 kohm
xrd VCM AVSS AVSS rsil w=0.5u l=3500u                         $ 48 kohm
xcu AVDD VCM cap_cmim w=25u l=25u                             $ 0.94 pF
xcd VCM AVSS cap_cmim w=25u l=25u                             $ 0.94 pF

.ends bias
