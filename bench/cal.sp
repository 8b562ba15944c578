cahpga fast-mode calibration of the whole circuit, controller in d_cosim

.param vos=0.02
.param gain_cal=19 gain_read=19
.param window=4 settle=24 cons=1 fdt=16 rdt=16 rut=16 fut=16
.param t_clock=50n t_ramp=1u t_reset=1.5u t_enable=9.01u
.param t_clock_start={t_enable - 10n - 4*t_clock}
.param t_gap={(10*settle + 18*window)*t_clock}
.param t_read={t_enable + t_gap} t_stop={t_read + 1.5u}
.param clocks={9 + 10*settle + 18*window}
.param vcm_in={vdd/2}
.func bit(x, p) {floor(x/p) - 2*floor(x/(2*p))}

.include $ROOT/spice/pga_core.spice
.include $ROOT/bench/cahpga_logic.spice

* supplies ramp from 0 so that bias and both CMFB loops start up
vavdd avdd 0 pwl(0 0 {t_ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {t_ramp} {dvdd})
iref avdd iref pwl(0 0 {t_ramp} 10u)

* mixer output through 100 ohm per side
vinp srcp 0 pwl(0 0 {t_ramp} {vcm_in + vos/2})
vinn srcn 0 pwl(0 0 {t_ramp} {vcm_in - vos/2})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* 20 MHz clock with 1 ns edges through 50 ohm, to the logic
* The clock starts four cycles before the enable and stops four cycles after DCOC_VALID
* falls. Outside that the logic is in reset or holds its code and the latch sits in its
* reset phase, so the cycles left out would change no figure.
* The comparator gets its clock from the logic's clock gate, only on the edges whose
* decisions a window counts.
vclk clksrc 0 pulse(0 {dvdd} {t_clock_start} 1n 1n {t_clock/2-1n} {t_clock} {clocks})
rclk clksrc clk 50

* reset, then one idle gap of the minimum length
* DCOC_VALID first rises 8 us after the supply ramp ends. The DAC gate line settles
* from the ramp in 7.1 to 7.5 us at the corners (startup bench, dac_gate_settle row),
* and a search on a moving gate line sees a moving full scale; the datasheet asks for
* the same wait before the power-up calibration.
* DCOC_VALID changes 10 ns after a rising CLK edge, as it would from a flop on CLK.
* It falls once the chain has settled after the last step, and the residual is read
* with DCOC_VALID and COMP_EN low as in a received frame.
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {dvdd})
vvalid dcoc_valid 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {dvdd} {t_read} {dvdd} {t_read+1n} 0)

* static control words, held by the logic supply
vg0 gain0 0 pwl(0 0 {t_ramp} {dvdd*bit(gain_cal,1)} {t_read} {dvdd*bit(gain_cal,1)} {t_read+1n} {dvdd*bit(gain_read,1)})
vg1 gain1 0 pwl(0 0 {t_ramp} {dvdd*bit(gain_cal,2)} {t_read} {dvdd*bit(gain_cal,2)} {t_read+1n} {dvdd*bit(gain_read,2)})
vg2 gain2 0 pwl(0 0 {t_ramp} {dvdd*bit(gain_cal,4)} {t_read} {dvdd*bit(gain_cal,4)} {t_read+1n} {dvdd*bit(gain_read,4)})
vg3 gain3 0 pwl(0 0 {t_ramp} {dvdd*bit(gain_cal,8)} {t_read} {dvdd*bit(gain_cal,8)} {t_read+1n} {dvdd*bit(gain_read,8)})
vg4 gain4 0 pwl(0 0 {t_ramp} {dvdd*bit(gain_cal,16)} {t_read} {dvdd*bit(gain_cal,16)} {t_read+1n} {dvdd*bit(gain_read,16)})
vfd0 fdt0 0 pwl(0 0 {t_ramp} {dvdd*bit(fdt,1)})
vfd1 fdt1 0 pwl(0 0 {t_ramp} {dvdd*bit(fdt,2)})
vfd2 fdt2 0 pwl(0 0 {t_ramp} {dvdd*bit(fdt,4)})
vfd3 fdt3 0 pwl(0 0 {t_ramp} {dvdd*bit(fdt,8)})
vfd4 fdt4 0 pwl(0 0 {t_ramp} {dvdd*bit(fdt,16)})
vrd0 rdt0 0 pwl(0 0 {t_ramp} {dvdd*bit(rdt,1)})
vrd1 rdt1 0 pwl(0 0 {t_ramp} {dvdd*bit(rdt,2)})
vrd2 rdt2 0 pwl(0 0 {t_ramp} {dvdd*bit(rdt,4)})
vrd3 rdt3 0 pwl(0 0 {t_ramp} {dvdd*bit(rdt,8)})
vrd4 rdt4 0 pwl(0 0 {t_ramp} {dvdd*bit(rdt,16)})
vru0 rut0 0 pwl(0 0 {t_ramp} {dvdd*bit(rut,1)})
vru1 rut1 0 pwl(0 0 {t_ramp} {dvdd*bit(rut,2)})
vru2 rut2 0 pwl(0 0 {t_ramp} {dvdd*bit(rut,4)})
vru3 rut3 0 pwl(0 0 {t_ramp} {dvdd*bit(rut,8)})
vru4 rut4 0 pwl(0 0 {t_ramp} {dvdd*bit(rut,16)})
vfu0 fut0 0 pwl(0 0 {t_ramp} {dvdd*bit(fut,1)})
vfu1 fut1 0 pwl(0 0 {t_ramp} {dvdd*bit(fut,2)})
vfu2 fut2 0 pwl(0 0 {t_ramp} {dvdd*bit(fut,4)})
vfu3 fut3 0 pwl(0 0 {t_ramp} {dvdd*bit(fut,8)})
vfu4 fut4 0 pwl(0 0 {t_ramp} {dvdd*bit(fut,16)})
vcs0 cons0 0 pwl(0 0 {t_ramp} {dvdd*bit(cons,1)})
vcs1 cons1 0 pwl(0 0 {t_ramp} {dvdd*bit(cons,2)})
vcs2 cons2 0 pwl(0 0 {t_ramp} {dvdd*bit(cons,4)})
vcs3 cons3 0 pwl(0 0 {t_ramp} {dvdd*bit(cons,8)})
vw0 window0 0 pwl(0 0 {t_ramp} {dvdd*bit(window,1)})
vw1 window1 0 pwl(0 0 {t_ramp} {dvdd*bit(window,2)})
vw2 window2 0 pwl(0 0 {t_ramp} {dvdd*bit(window,4)})
vw3 window3 0 pwl(0 0 {t_ramp} {dvdd*bit(window,8)})
vw4 window4 0 pwl(0 0 {t_ramp} {dvdd*bit(window,16)})
vw5 window5 0 pwl(0 0 {t_ramp} {dvdd*bit(window,32)})
vw6 window6 0 pwl(0 0 {t_ramp} {dvdd*bit(window,64)})
vw7 window7 0 pwl(0 0 {t_ramp} {dvdd*bit(window,128)})
vs0 settle0 0 pwl(0 0 {t_ramp} {dvdd*bit(settle,1)})
vs1 settle1 0 pwl(0 0 {t_ramp} {dvdd*bit(settle,2)})
vs2 settle2 0 pwl(0 0 {t_ramp} {dvdd*bit(settle,4)})
vs3 settle3 0 pwl(0 0 {t_ramp} {dvdd*bit(settle,8)})
vs4 settle4 0 pwl(0 0 {t_ramp} {dvdd*bit(settle,16)})
vs5 settle5 0 pwl(0 0 {t_ramp} {dvdd*bit(settle,32)})

* controller
xlogic dvdd 0 clk rst_n dcoc_valid comp
+ gain0 gain1 gain2 gain3 gain4
+ fdt0 fdt1 fdt2 fdt3 fdt4 rdt0 rdt1 rdt2 rdt3 rdt4
+ rut0 rut1 rut2 rut3 rut4 fut0 fut1 fut2 fut3 fut4
+ cons0 cons1 cons2 cons3
+ window0 window1 window2 window3 window4 window5 window6 window7
+ settle0 settle1 settle2 settle3 settle4 settle5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ m0 m1 m2 m3 m4 m5 m6 b0 b1 b2
+ c0 c8 c16 c24 c32 f0 f2 f4 f6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done comp_en comp_clk
+ cahpga_logic_wrap

* analog core
xcore avdd 0 dvdd 0 vinp vinn voutp voutn iref comp_clk comp comp_en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ m0 m1 m2 m3 m4 m5 m6 b0 b1 b2
+ c0 c8 c16 c24 c32 f0 f2 f4 f6
+ pga_core

* ADC input load
cloadp voutp 0 1p
cloadn voutn 0 1p

* The deck's own reltol of 1e-3 comes after the configuration's 1e-4 and wins. It halves
* the time points of a clock on which the latch fires, with the same codes and residuals.
* The 100 ns step limit lets the steps grow while nothing is clocked.
.options reltol=1e-3
.tran 10n {t_stop} 0 100n uic

.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(dcoc_valid) v(done) v(comp_en) v(c32) v(f6) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(vavdd)
run
rusage all

let vdiff = v(voutp) - v(voutn)
let iavdd = -i(vavdd)
wrdata cal.dat vdiff iavdd v(dcoc_valid) v(done) v(comp_en) v(c32) v(f6) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
