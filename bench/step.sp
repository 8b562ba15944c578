cahpga step response of the chain at 38 dB from a clipped output, comparator clocked

* vos is about 254 input LSB of the corner, so that code_to leaves the output a couple
* of LSB from zero, as the first step of a search 2 LSB short of 256 LSB does.
.param vos=0.0159 code_from=512 code_to=256 code_lsb=257
.param t_clock=50n t_ramp=1u t_step=10u t_lsb=13u t_stop=14.5u
.param settle=24 window=4
.param vcm_in={vdd/2}
.func tline(code, i) {dvdd*min(1, max(0, floor(code/64) - i))}
.func mline(code, i) {dvdd*min(1, max(0, floor(code/8) - 8*floor(code/64) - i))}
.func bline(code, k) {dvdd*(floor(code/k) - 2*floor(code/(2*k)))}

.include $ROOT/spice/pga_core.spice

* supplies ramp from 0 so that bias and both CMFB loops start up
vavdd avdd 0 pwl(0 0 {t_ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {t_ramp} {dvdd})
iref avdd iref pwl(0 0 {t_ramp} 10u)

* mixer output through 100 ohm per side
vinp srcp 0 pwl(0 0 {t_ramp} {vcm_in + vos/2})
vinn srcn 0 pwl(0 0 {t_ramp} {vcm_in - vos/2})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* comparator clocked as during a search
* COMP_EN follows the controller. It rises one clock before the first decision of a window and falls
* one clock before the window ends, so the latch fires on the last window edges before the step
* and again from settle clocks after it, and the tail is free of kickback.
vclk clksrc 0 pulse(0 {dvdd} {t_step - 1u} 1n 1n {t_clock/2-1n} {t_clock})
rclk clksrc clk 50
vcompen comp_en 0 pulse(0 {dvdd} {t_step - (window+1)*t_clock + 1n} 0.5n 0.5n {window*t_clock - 0.5n}
+ {(settle+window)*t_clock})

* DAC lines: code_from, the first step to code_to, then one LSB to code_lsb
vt0 t0 0 pwl(0 0 {t_ramp} {tline(code_from, 0)} {t_step} {tline(code_from, 0)}
+ {t_step+0.5n} {tline(code_to, 0)} {t_lsb} {tline(code_to, 0)} {t_lsb+0.5n} {tline(code_lsb, 0)})
vt1 t1 0 pwl(0 0 {t_ramp} {tline(code_from, 1)} {t_step} {tline(code_from, 1)}
+ {t_step+0.5n} {tline(code_to, 1)} {t_lsb} {tline(code_to, 1)} {t_lsb+0.5n} {tline(code_lsb, 1)})
vt2 t2 0 pwl(0 0 {t_ramp} {tline(code_from, 2)} {t_step} {tline(code_from, 2)}
+ {t_step+0.5n} {tline(code_to, 2)} {t_lsb} {tline(code_to, 2)} {t_lsb+0.5n} {tline(code_lsb, 2)})
vt3 t3 0 pwl(0 0 {t_ramp} {tline(code_from, 3)} {t_step} {tline(code_from, 3)}
+ {t_step+0.5n} {tline(code_to, 3)} {t_lsb} {tline(code_to, 3)} {t_lsb+0.5n} {tline(code_lsb, 3)})
vt4 t4 0 pwl(0 0 {t_ramp} {tline(code_from, 4)} {t_step} {tline(code_from, 4)}
+ {t_step+0.5n} {tline(code_to, 4)} {t_lsb} {tline(code_to, 4)} {t_lsb+0.5n} {tline(code_lsb, 4)})
vt5 t5 0 pwl(0 0 {t_ramp} {tline(code_from, 5)} {t_step} {tline(code_from, 5)}
+ {t_step+0.5n} {tline(code_to, 5)} {t_lsb} {tline(code_to, 5)} {t_lsb+0.5n} {tline(code_lsb, 5)})
vt6 t6 0 pwl(0 0 {t_ramp} {tline(code_from, 6)} {t_step} {tline(code_from, 6)}
+ {t_step+0.5n} {tline(code_to, 6)} {t_lsb} {tline(code_to, 6)} {t_lsb+0.5n} {tline(code_lsb, 6)})
vt7 t7 0 pwl(0 0 {t_ramp} {tline(code_from, 7)} {t_step} {tline(code_from, 7)}
+ {t_step+0.5n} {tline(code_to, 7)} {t_lsb} {tline(code_to, 7)} {t_lsb+0.5n} {tline(code_lsb, 7)})
vt8 t8 0 pwl(0 0 {t_ramp} {tline(code_from, 8)} {t_step} {tline(code_from, 8)}
+ {t_step+0.5n} {tline(code_to, 8)} {t_lsb} {tline(code_to, 8)} {t_lsb+0.5n} {tline(code_lsb, 8)})
vt9 t9 0 pwl(0 0 {t_ramp} {tline(code_from, 9)} {t_step} {tline(code_from, 9)}
+ {t_step+0.5n} {tline(code_to, 9)} {t_lsb} {tline(code_to, 9)} {t_lsb+0.5n} {tline(code_lsb, 9)})
vt10 t10 0 pwl(0 0 {t_ramp} {tline(code_from, 10)} {t_step} {tline(code_from, 10)}
+ {t_step+0.5n} {tline(code_to, 10)} {t_lsb} {tline(code_to, 10)} {t_lsb+0.5n} {tline(code_lsb, 10)})
vt11 t11 0 pwl(0 0 {t_ramp} {tline(code_from, 11)} {t_step} {tline(code_from, 11)}
+ {t_step+0.5n} {tline(code_to, 11)} {t_lsb} {tline(code_to, 11)} {t_lsb+0.5n} {tline(code_lsb, 11)})
vt12 t12 0 pwl(0 0 {t_ramp} {tline(code_from, 12)} {t_step} {tline(code_from, 12)}
+ {t_step+0.5n} {tline(code_to, 12)} {t_lsb} {tline(code_to, 12)} {t_lsb+0.5n} {tline(code_lsb, 12)})
vt13 t13 0 pwl(0 0 {t_ramp} {tline(code_from, 13)} {t_step} {tline(code_from, 13)}
+ {t_step+0.5n} {tline(code_to, 13)} {t_lsb} {tline(code_to, 13)} {t_lsb+0.5n} {tline(code_lsb, 13)})
vt14 t14 0 pwl(0 0 {t_ramp} {tline(code_from, 14)} {t_step} {tline(code_from, 14)}
+ {t_step+0.5n} {tline(code_to, 14)} {t_lsb} {tline(code_to, 14)} {t_lsb+0.5n} {tline(code_lsb, 14)})
vm0 m0 0 pwl(0 0 {t_ramp} {mline(code_from, 0)} {t_step} {mline(code_from, 0)}
+ {t_step+0.5n} {mline(code_to, 0)} {t_lsb} {mline(code_to, 0)} {t_lsb+0.5n} {mline(code_lsb, 0)})
vm1 m1 0 pwl(0 0 {t_ramp} {mline(code_from, 1)} {t_step} {mline(code_from, 1)}
+ {t_step+0.5n} {mline(code_to, 1)} {t_lsb} {mline(code_to, 1)} {t_lsb+0.5n} {mline(code_lsb, 1)})
vm2 m2 0 pwl(0 0 {t_ramp} {mline(code_from, 2)} {t_step} {mline(code_from, 2)}
+ {t_step+0.5n} {mline(code_to, 2)} {t_lsb} {mline(code_to, 2)} {t_lsb+0.5n} {mline(code_lsb, 2)})
vm3 m3 0 pwl(0 0 {t_ramp} {mline(code_from, 3)} {t_step} {mline(code_from, 3)}
+ {t_step+0.5n} {mline(code_to, 3)} {t_lsb} {mline(code_to, 3)} {t_lsb+0.5n} {mline(code_lsb, 3)})
vm4 m4 0 pwl(0 0 {t_ramp} {mline(code_from, 4)} {t_step} {mline(code_from, 4)}
+ {t_step+0.5n} {mline(code_to, 4)} {t_lsb} {mline(code_to, 4)} {t_lsb+0.5n} {mline(code_lsb, 4)})
vm5 m5 0 pwl(0 0 {t_ramp} {mline(code_from, 5)} {t_step} {mline(code_from, 5)}
+ {t_step+0.5n} {mline(code_to, 5)} {t_lsb} {mline(code_to, 5)} {t_lsb+0.5n} {mline(code_lsb, 5)})
vm6 m6 0 pwl(0 0 {t_ramp} {mline(code_from, 6)} {t_step} {mline(code_from, 6)}
+ {t_step+0.5n} {mline(code_to, 6)} {t_lsb} {mline(code_to, 6)} {t_lsb+0.5n} {mline(code_lsb, 6)})
vb0 b0 0 pwl(0 0 {t_ramp} {bline(code_from, 1)} {t_step} {bline(code_from, 1)}
+ {t_step+0.5n} {bline(code_to, 1)} {t_lsb} {bline(code_to, 1)} {t_lsb+0.5n} {bline(code_lsb, 1)})
vb1 b1 0 pwl(0 0 {t_ramp} {bline(code_from, 2)} {t_step} {bline(code_from, 2)}
+ {t_step+0.5n} {bline(code_to, 2)} {t_lsb} {bline(code_to, 2)} {t_lsb+0.5n} {bline(code_lsb, 2)})
vb2 b2 0 pwl(0 0 {t_ramp} {bline(code_from, 4)} {t_step} {bline(code_from, 4)}
+ {t_step+0.5n} {bline(code_to, 4)} {t_lsb} {bline(code_to, 4)} {t_lsb+0.5n} {bline(code_lsb, 4)})

* step marker for the measurement, no part of the circuit
vmark mark 0 pwl(0 0 {t_step} 0 {t_step+0.5n} 1 {t_lsb} 1 {t_lsb+0.5n} 2)

* taps at 38 dB
vc0 c0 0 0
vc8 c8 0 0
vc16 c16 0 0
vc24 c24 0 0
vc32 c32 0 pwl(0 0 {t_ramp} {dvdd})
vf0 f0 0 0
vf2 f2 0 0
vf4 f4 0 0
vf6 f6 0 pwl(0 0 {t_ramp} {dvdd})

xcore avdd 0 dvdd 0 vinp vinn voutp voutn iref clk comp comp_en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ m0 m1 m2 m3 m4 m5 m6 b0 b1 b2
+ c0 c8 c16 c24 c32 f0 f2 f4 f6
+ pga_core

* ADC input load
cloadp voutp 0 1p
cloadn voutn 0 1p

.tran 10n {t_stop} uic

.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(mark)
run
let vdiff = v(voutp) - v(voutn)
wrdata step.dat vdiff v(mark)
.endc
.end
