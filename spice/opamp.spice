* cahpga op-amp, shared by the coarse and fine stages

.subckt opamp_core AVDD AVSS INP INN OUTP OUTN VCM VBN VBP CMC

* tail and input pair
xtail tail VBN AVSS AVSS sg13_lv_nmos w=32u l=1u ng=8         $ 8 VBN fingers, 80 uA
xinp dp INP tail AVSS sg13_lv_nmos w=40u l=1.5u ng=8          $ 60 um2 for 0.5 mV sigma, weak inversion
xinn dn INN tail AVSS sg13_lv_nmos w=40u l=1.5u ng=8          $ same as xinp

* input-pair dummy fingers, one at each end of both rows of the drawn pair
xdum1 AVSS AVSS AVSS AVSS sg13_lv_nmos w=5u l=1.5u
xdum2 AVSS AVSS AVSS AVSS sg13_lv_nmos w=5u l=1.5u
xdum3 AVSS AVSS AVSS AVSS sg13_lv_nmos w=5u l=1.5u
xdum4 AVSS AVSS AVSS AVSS sg13_lv_nmos w=5u l=1.5u

* cascodes
xcnp ap VCASN dp AVSS sg13_lv_nmos w=40u l=1u ng=8            $ gain about 19, low vdsat
xcnn an VCASN dn AVSS sg13_lv_nmos w=40u l=1u ng=8            $ same as xcnp
xcpp ap VCASP lp AVDD sg13_lv_pmos w=48u l=0.3u ng=12         $ wide and short for 0.14 V vdsat
xcpn an VCASP ln AVDD sg13_lv_pmos w=48u l=0.3u ng=12         $ same as xcpp

* loads, one finger on VBP and three on the CMFB line
xlbp lp VBP AVDD AVDD sg13_lv_pmos w=8u l=1u                  $ one VBP finger, 10 uA
xlbn ln VBP AVDD AVDD sg13_lv_pmos w=8u l=1u                  $ one VBP finger, 10 uA
xlcp lp CMC AVDD AVDD sg13_lv_pmos w=24u l=1u ng=3            $ three fingers, 30 uA at balance
xlcn ln CMC AVDD AVDD sg13_lv_pmos w=24u l=1u ng=3            $ three fingers, 30 uA at balance

* second stage
xop OUTP ap AVDD AVDD sg13_lv_pmos w=120u l=0.5u ng=24        $ 2.6 mS, vsg 0.5 V keeps ap near 0.7 V
xon OUTN an AVDD AVDD sg13_lv_pmos w=120u l=0.5u ng=24        $ same as xop
xsp OUTP VBN AVSS AVSS sg13_lv_nmos w=80u l=1u ng=20          $ 20 VBN fingers, 200 uA
xsn OUTN VBN AVSS AVSS sg13_lv_nmos w=80u l=1u ng=20          $ 20 VBN fingers, 200 uA

* Miller compensation
xccp ap ccp cap_cmim w=23u l=23u                              $ 0.79 pF, GBW near 100 MHz
xccn an ccn cap_cmim w=23u l=23u                              $ 0.79 pF
xrzp ccp OUTP AVSS rsil w=1u l=257u                           $ 1.8 kohm, zero near 140 MHz for phase lead
xrzn ccn OUTN AVSS rsil w=1u l=257u                           $ 1.8 kohm

* PMOS cascode gate
xbcp VCASP VCASP AVDD AVDD sg13_lv_pmos w=2.7u l=2u           $ vsg 0.77 V leaves 0.29 V on the loads
xbcps VCASP VBN AVSS AVSS sg13_lv_nmos w=4u l=1u              $ one VBN finger

* NMOS cascode gate, one diode above a copy of the tail voltage
xbcf AVDD VCM rep AVSS sg13_lv_nmos w=10u l=1.5u ng=2         $ input-pair density, rep follows the tail
xbcs rep VBN AVSS AVSS sg13_lv_nmos w=8u l=1u ng=2            $ two VBN fingers, 10 uA each branch
xbcn VCASN VBP AVDD AVDD sg13_lv_pmos w=8u l=1u               $ one VBP finger
xbcd VCASN VCASN rep AVSS sg13_lv_nmos w=1.6u l=2u            $ vgs 0.57 V gives the pair 0.2 V of vds

* start-up
* With both outputs near AVSS the pair is off and the loads hold ap and an at AVDD,
* which is stable at slow_cold. xskp and xskn pull them down until either output comes up.
xsup start AVSS AVDD AVDD sg13_lv_pmos w=0.5u l=20u           $ weak pull-up, about 0.5 uA
xsdp start OUTP AVSS AVSS sg13_lv_nmos w=4u l=0.5u            $ outweighs xsup well below VCM
xsdn start OUTN AVSS AVSS sg13_lv_nmos w=4u l=0.5u            $ same as xsdp
xskp ap start AVSS AVSS sg13_lv_nmos w=1u l=1u                $ sinks far more than the 10 uA load
xskn an start AVSS AVSS sg13_lv_nmos w=1u l=1u                $ same as xskp

.ends opamp_core

.subckt opamp_cmfb AVDD AVSS OUTP OUTN VCM VBN CMC

* output sense
xrsp OUTP sense AVSS rsil w=0.5u l=3640u                      $ 50 kohm, light load on the output
xrsn OUTN sense AVSS rsil w=0.5u l=3640u                      $ 50 kohm
xcsp OUTP sense cap_cmim w=11.5u l=11.5u                      $ 0.2 pF, swamps the resistor and gate capacitance
xcsn OUTN sense cap_cmim w=11.5u l=11.5u                      $ 0.2 pF

* error amplifier
xcta srca VBN AVSS AVSS sg13_lv_nmos w=8u l=1u ng=2          $ 2 VBN fingers, 20 uA
xctb srcb VBN AVSS AVSS sg13_lv_nmos w=8u l=1u ng=2          $ 2 VBN fingers, 20 uA
xca CMC sense srca AVSS sg13_lv_nmos w=32u l=1u ng=8          $ wide for a low vgs, keeps the tails saturated at slow_cold
xcb cref VCM srcb AVSS sg13_lv_nmos w=32u l=1u ng=8           $ same as xca
xrdg srca srcb AVSS rsil w=0.5u l=1820u                       $ 25 kohm, CMFB crossover near 8 MHz
xda CMC CMC AVDD AVDD sg13_lv_pmos w=16u l=1u ng=2            $ 2 load fingers, mirrors 3:2 into xlc
xdb cref cref AVDD AVDD sg13_lv_pmos w=16u l=1u ng=2          $ same as xda

.ends opamp_cmfb

.subckt opamp AVDD AVSS INP INN OUTP OUTN VCM VBN VBP
xcore AVDD AVSS INP INN OUTP OUTN VCM VBN VBP CMC opamp_core
xcmfb AVDD AVSS OUTP OUTN VCM VBN CMC opamp_cmfb
.ends opamp
