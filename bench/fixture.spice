* pga_core with its supplies, reference, 100 ohm sources and output loads

.param vos=0 code=512 coarse=4 fine=3
.include $ROOT/spice/pga_core.spice

* supplies and reference
vavdd avdd 0 dc {vdd} ac 0
vdvdd dvdd 0 dc {dvdd}
iref avdd iref dc 10u

* mixer output, 100 ohm per side; vinp and vinn carry half the differential input each
vcmin cm 0 dc {vdd/2}
vinp srcp cm dc {vos/2} ac 0
vinn cm srcn dc {vos/2} ac 0
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* comparator clock held low, so the latch stays in reset
vclk clksrc 0 dc 0
rclk clksrc clk 50
vcompen comp_en 0 dc 0

* DAC lines from the code
vt0 t0 0 {dvdd*min(1, max(0, floor(code/64) - 0))}
vt1 t1 0 {dvdd*min(1, max(0, floor(code/64) - 1))}
vt2 t2 0 {dvdd*min(1, max(0, floor(code/64) - 2))}
vt3 t3 0 {dvdd*min(1, max(0, floor(code/64) - 3))}
vt4 t4 0 {dvdd*min(1, max(0, floor(code/64) - 4))}
vt5 t5 0 {dvdd*min(1, max(0, floor(code/64) - 5))}
vt6 t6 0 {dvdd*min(1, max(0, floor(code/64) - 6))}
vt7 t7 0 {dvdd*min(1, max(0, floor(code/64) - 7))}
vt8 t8 0 {dvdd*min(1, max(0, floor(code/64) - 8))}
vt9 t9 0 {dvdd*min(1, max(0, floor(code/64) - 9))}
vt10 t10 0 {dvdd*min(1, max(0, floor(code/64) - 10))}
vt11 t11 0 {dvdd*min(1, max(0, floor(code/64) - 11))}
vt12 t12 0 {dvdd*min(1, max(0, floor(code/64) - 12))}
vt13 t13 0 {dvdd*min(1, max(0, floor(code/64) - 13))}
vt14 t14 0 {dvdd*min(1, max(0, floor(code/64) - 14))}
vm0 m0 0 {dvdd*min(1, max(0, floor(code/8) - 8*floor(code/64) - 0))}
vm1 m1 0 {dvdd*min(1, max(0, floor(code/8) - 8*floor(code/64) - 1))}
vm2 m2 0 {dvdd*min(1, max(0, floor(code/8) - 8*floor(code/64) - 2))}
vm3 m3 0 {dvdd*min(1, max(0, floor(code/8) - 8*floor(code/64) - 3))}
vm4 m4 0 {dvdd*min(1, max(0, floor(code/8) - 8*floor(code/64) - 4))}
vm5 m5 0 {dvdd*min(1, max(0, floor(code/8) - 8*floor(code/64) - 5))}
vm6 m6 0 {dvdd*min(1, max(0, floor(code/8) - 8*floor(code/64) - 6))}
vb0 b0 0 {dvdd*(code - 2*floor(code/2))}
vb1 b1 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {dvdd*(floor(code/4) - 2*floor(code/8))}

* tap lines, coarse 0..4 for 0..32 dB, fine 0..3 for 0..6 dB
vc0 c0 0 {dvdd*max(0, 1 - abs(coarse - 0))}
vc8 c8 0 {dvdd*max(0, 1 - abs(coarse - 1))}
vc16 c16 0 {dvdd*max(0, 1 - abs(coarse - 2))}
vc24 c24 0 {dvdd*max(0, 1 - abs(coarse - 3))}
vc32 c32 0 {dvdd*max(0, 1 - abs(coarse - 4))}
vf0 f0 0 {dvdd*max(0, 1 - abs(fine - 0))}
vf2 f2 0 {dvdd*max(0, 1 - abs(fine - 1))}
vf4 f4 0 {dvdd*max(0, 1 - abs(fine - 2))}
vf6 f6 0 {dvdd*max(0, 1 - abs(fine - 3))}

xcore avdd 0 dvdd 0 vinp vinn voutp voutn iref clk comp comp_en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ m0 m1 m2 m3 m4 m5 m6 b0 b1 b2
+ c0 c8 c16 c24 c32 f0 f2 f4 f6
+ pga_core

* ADC input load
cloadp voutp 0 1p
cloadn voutn 0 1p
