* cahpga analog core: bias, coarse and fine stages, offset DAC and comparator
* The logic connects at the line pins (T, M, B to the DAC, C and F to the stage taps).

.subckt pga_core AVDD AVSS DVDD DVSS VINP VINN VOUTP VOUTN IREF CLK COMP COMP_EN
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
xcomp AVDD AVSS VOUTP VOUTN CLK COMP_EN COMP VBN VBP comparator

.ends pga_core
