cahpga start-up from a supply ramp at 0 dB, calibration idle

.param t_ramp=1u
.include $ROOT/spice/pga_core.spice

* supplies, reference and mixer common mode all ramp from 0
vavdd avdd 0 pwl(0 0 {t_ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {t_ramp} {dvdd})
iref avdd iref pwl(0 0 {t_ramp} 10u)
vinp srcp 0 pwl(0 0 {t_ramp} {vdd/2})
vinn srcn 0 pwl(0 0 {t_ramp} {vdd/2})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* comparator clock held low
vclk clksrc 0 dc 0
rclk clksrc clk 50
vcompen comp_en 0 dc 0

* DAC at midscale (T0 to T7), taps at 0 dB, all following the logic supply
vhigh hi 0 pwl(0 0 {t_ramp} {dvdd})
vlow lo 0 dc 0
xcore avdd 0 dvdd 0 vinp vinn voutp voutn iref clk comp comp_en
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo
+ hi lo lo lo lo hi lo lo lo
+ pga_core

* ADC input load
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
save v(voutp) v(voutn) v(xcore.midp) v(xcore.midn) v(xcore.vcm) v(avdd)
tran 10n 10u uic
meas tran vcm_end find v(xcore.vcm) at = 10u
meas tran midp_end find v(xcore.midp) at = 10u
meas tran midn_end find v(xcore.midn) at = 10u
meas tran outp_end find v(voutp) at = 10u
meas tran outn_end find v(voutn) at = 10u
let coarse_err = 1000*((midp_end + midn_end)/2 - vcm_end)
let fine_err = 1000*((outp_end + outn_end)/2 - vcm_end)
echo "output common mode against VCM at 10 us: coarse $&coarse_err mV, fine $&fine_err mV"
let worst = max(abs(coarse_err), abs(fine_err))
echo "cm_error_mv = $&worst"
.endc
.end
