* merge test: the stage with a device model the merge does not know
.subckt stage IN OUT AVDD AVSS
X0 da g1 sa AVSS sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=1u pre_layout=0
X1 da g1 sa AVSS sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=1u pre_layout=0
X2 sa g1 da AVSS sg13_lv_nmos ad=3p pd=7u as=4p ps=8u w=2u l=1u pre_layout=0
X3 da g1 sa AVSS sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=0.5u pre_layout=0
X4 da g2 sa AVSS sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=1u pre_layout=0
X5 da g1 sa AVSS sg13_lv_nmos ad=1.5p pd=7u as=3p ps=8u w=3u l=1u pre_layout=0
X6 OUT g1 AVDD AVDD sg13_lv_pmos ad=2p pd=9u as=2p ps=9u w=4u l=0.5u pre_layout=0
X7 AVDD g1 OUT AVDD sg13_lv_pmos ad=2.5p pd=10u as=2.5p ps=10u w=4u l=0.5u pre_layout=0
X8 IN mid1 AVSS rsil l=91u w=0.5u
X9 mid2 mid1 AVSS rsil l=91u w=0.5u
X10 mid2 da AVSS rsil l=91u w=0.5u
X11 sa joint AVSS rsil l=100u w=0.5u
X12 joint OUT AVSS rsil l=100u w=0.5u
X13 g1 g2 cap_rfcmim l=10u w=10u
Rfloat0 body0 0 1e15
Rfloat1 body1 0 1e15
Cw0 mid1 AVSS 3f
Cw1 mid2 OUT 6f
Cw2 mid1 mid2 0.9f
Cw3 mid1 body0 1.5f
Cw4 IN AVSS 1f
Cw5 joint AVSS 2f
Cw6 body0 body1 0.5f
Cw7 body1 AVSS 4e-15
.ends stage
