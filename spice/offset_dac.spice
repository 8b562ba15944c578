* cahpga offset DAC, 10-bit 4-3-3 segmented PMOS current steering

* steering pair with its own drivers, SEL high sends SRC to OUTP
.subckt offset_dac_steer DVDD DVSS SEL SRC OUTP OUTN
xselbp selb SEL DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic size
xselbn selb SEL DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic size
xselp selbuf selb DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic size
xseln selbuf selb DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic size
* The pair sits in its own n-well tied to SRC. With the well on AVDD the body
* effect leaves the on switch in weak inversion at slow_cold.
xswp OUTP selb SRC SRC sg13_lv_pmos w=2u l=0.13u ng=1 ; triode, few mV drop
xswn OUTN selbuf SRC SRC sg13_lv_pmos w=2u l=0.13u ng=1 ; triode, few mV drop
.ends offset_dac_steer

* cascoded MSB unit, 1.1 uA
.subckt offset_dac_unit AVDD BIASG BIASC OUT
xsrc node BIASG AVDD AVDD sg13_lv_pmos w=12.25u l=24.5u ng=1 ; 300 um2 at gm/I 8, 0.12 % match
xcas OUT BIASC node AVDD sg13_lv_pmos w=10u l=1u ng=1 ; VSG of the eight mid parts, low Cgd
.ends offset_dac_unit

.subckt offset_dac AVDD AVSS DVDD DVSS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ M0 M1 M2 M3 M4 M5 M6
+ B0 B1 B2
+ IDACP IDACN IBDAC

* bias from the IBDAC sink, ten units in one stack
xrefsrc refmid biasg AVDD AVDD sg13_lv_pmos w=122.5u l=24.5u ng=10 ; ten unit sources
xrefcas biasg biasc refmid AVDD sg13_lv_pmos w=100u l=1u ng=10 ; ten unit cascodes
* Both drops are rsil and grow by 45 % from slow_cold to slow at 85 C, where
* xmid7 and an LSB part share only 0.24 V between unit15 and the outputs.
* The drops are kept small so that this stack, not the unit source, gets the room.
xrcas biasg biasc AVSS rsil w=0.5u l=51u b=9 ; 7.1 k, unit source vds 26 mV over vdsat at slow_cold
xrlsb biasc IBDAC AVSS rsil w=0.5u l=51u b=9 ; 7.1 k, LSB part vds 0.09 V at slow 1.14 V 85 C

* gate lines decoupled to AVDD
xcapg AVDD biasg cap_cmim w=60u l=60u ; 5.4 pF, VSG ripple 0.6 % at 1 MHz
xcapc AVDD biasc cap_cmim w=60u l=60u ; 5.4 pF, VSG ripple 0.6 % at 1 MHz
xcapl AVDD IBDAC cap_cmim w=60u l=60u ; 5.4 pF, VSG ripple 0.6 % at 1 MHz

* estimated wire loads, 0.1 fF per um of the planned route
cwbiasg biasg AVSS 20f ; 200 um, across the reference and all sixteen units
cwbiasc biasc AVSS 20f ; 200 um
cwibdac IBDAC AVSS 6f ; 60 um, reference to the LSB parts
cwidacp IDACP AVSS 15f ; 150 um, output bus along the steering pairs
cwidacn IDACN AVSS 15f ; 150 um
cwmsb0 msb0 AVSS 4f ; 40 um, unit drain to its steering pair
cwmsb1 msb1 AVSS 4f ; 40 um
cwmsb2 msb2 AVSS 4f ; 40 um
cwmsb3 msb3 AVSS 4f ; 40 um
cwmsb4 msb4 AVSS 4f ; 40 um
cwmsb5 msb5 AVSS 4f ; 40 um
cwmsb6 msb6 AVSS 4f ; 40 um
cwmsb7 msb7 AVSS 4f ; 40 um
cwmsb8 msb8 AVSS 4f ; 40 um
cwmsb9 msb9 AVSS 4f ; 40 um
cwmsb10 msb10 AVSS 4f ; 40 um
cwmsb11 msb11 AVSS 4f ; 40 um
cwmsb12 msb12 AVSS 4f ; 40 um
cwmsb13 msb13 AVSS 4f ; 40 um
cwmsb14 msb14 AVSS 4f ; 40 um
cwunit15 unit15 AVSS 3f ; 30 um, sixteenth source to the middle parts
cwmid0 mid0 AVSS 3f ; 30 um
cwmid1 mid1 AVSS 3f ; 30 um
cwmid2 mid2 AVSS 3f ; 30 um
cwmid3 mid3 AVSS 3f ; 30 um
cwmid4 mid4 AVSS 3f ; 30 um
cwmid5 mid5 AVSS 3f ; 30 um
cwmid6 mid6 AVSS 3f ; 30 um
cwlsbsrc lsbsrc AVSS 2f ; 20 um
cwlsb4 lsb4 AVSS 2f ; 20 um
cwlsb2 lsb2 AVSS 2f ; 20 um
cwlsb1 lsb1 AVSS 2f ; 20 um

* MSB segment
xunit0 AVDD biasg biasc msb0 offset_dac_unit
xunit1 AVDD biasg biasc msb1 offset_dac_unit
xunit2 AVDD biasg biasc msb2 offset_dac_unit
xunit3 AVDD biasg biasc msb3 offset_dac_unit
xunit4 AVDD biasg biasc msb4 offset_dac_unit
xunit5 AVDD biasg biasc msb5 offset_dac_unit
xunit6 AVDD biasg biasc msb6 offset_dac_unit
xunit7 AVDD biasg biasc msb7 offset_dac_unit
xunit8 AVDD biasg biasc msb8 offset_dac_unit
xunit9 AVDD biasg biasc msb9 offset_dac_unit
xunit10 AVDD biasg biasc msb10 offset_dac_unit
xunit11 AVDD biasg biasc msb11 offset_dac_unit
xunit12 AVDD biasg biasc msb12 offset_dac_unit
xunit13 AVDD biasg biasc msb13 offset_dac_unit
xunit14 AVDD biasg biasc msb14 offset_dac_unit
xsteert0 DVDD DVSS T0 msb0 IDACP IDACN offset_dac_steer
xsteert1 DVDD DVSS T1 msb1 IDACP IDACN offset_dac_steer
xsteert2 DVDD DVSS T2 msb2 IDACP IDACN offset_dac_steer
xsteert3 DVDD DVSS T3 msb3 IDACP IDACN offset_dac_steer
xsteert4 DVDD DVSS T4 msb4 IDACP IDACN offset_dac_steer
xsteert5 DVDD DVSS T5 msb5 IDACP IDACN offset_dac_steer
xsteert6 DVDD DVSS T6 msb6 IDACP IDACN offset_dac_steer
xsteert7 DVDD DVSS T7 msb7 IDACP IDACN offset_dac_steer
xsteert8 DVDD DVSS T8 msb8 IDACP IDACN offset_dac_steer
xsteert9 DVDD DVSS T9 msb9 IDACP IDACN offset_dac_steer
xsteert10 DVDD DVSS T10 msb10 IDACP IDACN offset_dac_steer
xsteert11 DVDD DVSS T11 msb11 IDACP IDACN offset_dac_steer
xsteert12 DVDD DVSS T12 msb12 IDACP IDACN offset_dac_steer
xsteert13 DVDD DVSS T13 msb13 IDACP IDACN offset_dac_steer
xsteert14 DVDD DVSS T14 msb14 IDACP IDACN offset_dac_steer

* sixteenth unit, its cascode split eight ways
* xmid7 feeds the LSB segment and sits 0.17 V lower in vds than the parts that
* reach the outputs, so it is drawn 1.4 % wider to carry the same current.
xsrc15 unit15 biasg AVDD AVDD sg13_lv_pmos w=12.25u l=24.5u ng=1 ; same as MSB source
xmid0 mid0 biasc unit15 AVDD sg13_lv_pmos w=5.66u l=5.66u ng=1 ; one cascode finger, 32 um2
xmid1 mid1 biasc unit15 AVDD sg13_lv_pmos w=5.66u l=5.66u ng=1 ; one cascode finger, 32 um2
xmid2 mid2 biasc unit15 AVDD sg13_lv_pmos w=5.66u l=5.66u ng=1 ; one cascode finger, 32 um2
xmid3 mid3 biasc unit15 AVDD sg13_lv_pmos w=5.66u l=5.66u ng=1 ; one cascode finger, 32 um2
xmid4 mid4 biasc unit15 AVDD sg13_lv_pmos w=5.66u l=5.66u ng=1 ; one cascode finger, 32 um2
xmid5 mid5 biasc unit15 AVDD sg13_lv_pmos w=5.66u l=5.66u ng=1 ; one cascode finger, 32 um2
xmid6 mid6 biasc unit15 AVDD sg13_lv_pmos w=5.66u l=5.66u ng=1 ; one cascode finger, 32 um2
xmid7 lsbsrc biasc unit15 AVDD sg13_lv_pmos w=5.74u l=5.66u ng=1 ; 1.4 % wider for its lower vds
xsteerm0 DVDD DVSS M0 mid0 IDACP IDACN offset_dac_steer
xsteerm1 DVDD DVSS M1 mid1 IDACP IDACN offset_dac_steer
xsteerm2 DVDD DVSS M2 mid2 IDACP IDACN offset_dac_steer
xsteerm3 DVDD DVSS M3 mid3 IDACP IDACN offset_dac_steer
xsteerm4 DVDD DVSS M4 mid4 IDACP IDACN offset_dac_steer
xsteerm5 DVDD DVSS M5 mid5 IDACP IDACN offset_dac_steer
xsteerm6 DVDD DVSS M6 mid6 IDACP IDACN offset_dac_steer

* LSB segment, eighth middle part split eight ways
xlsb0 lsb4 IBDAC lsbsrc AVDD sg13_lv_pmos w=4u l=4u ng=1 ; LSB part, 16 um2
xlsb1 lsb4 IBDAC lsbsrc AVDD sg13_lv_pmos w=4u l=4u ng=1 ; LSB part, 16 um2
xlsb2 lsb4 IBDAC lsbsrc AVDD sg13_lv_pmos w=4u l=4u ng=1 ; LSB part, 16 um2
xlsb3 lsb4 IBDAC lsbsrc AVDD sg13_lv_pmos w=4u l=4u ng=1 ; LSB part, 16 um2
xlsb4 lsb2 IBDAC lsbsrc AVDD sg13_lv_pmos w=4u l=4u ng=1 ; LSB part, 16 um2
xlsb5 lsb2 IBDAC lsbsrc AVDD sg13_lv_pmos w=4u l=4u ng=1 ; LSB part, 16 um2
xlsb6 lsb1 IBDAC lsbsrc AVDD sg13_lv_pmos w=4u l=4u ng=1 ; LSB part, 16 um2
xlsb7 dump IBDAC lsbsrc AVDD sg13_lv_pmos w=4u l=4u ng=1 ; LSB part, 16 um2
xsteerb2 DVDD DVSS B2 lsb4 IDACP IDACN offset_dac_steer
xsteerb1 DVDD DVSS B1 lsb2 IDACP IDACN offset_dac_steer
xsteerb0 DVDD DVSS B0 lsb1 IDACP IDACN offset_dac_steer

* The last LSB part is dumped to AVSS through a switch held on. Its drain sits
* 0.2 to 0.6 V below the others, so the split stays even only while the LSB
* parts are saturated.
xdump AVSS AVSS dump dump sg13_lv_pmos w=2u l=0.13u ng=1 ; matches steering switch
.ends offset_dac
