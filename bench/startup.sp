cahpga start-up from a supply ramp at 0 dB, calibration idle, and the settling of the DAC gate line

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
save v(voutp) v(voutn) v(xcore.midp) v(xcore.midn) v(xcore.vcm) v(avdd) v(xcore.xdac.biasg)
tran 10n 40u uic
let tlast = time[length(time) - 1]
if tlast < 39.9u
  echo "startup: transient stopped at $&tlast s"
  quit 1
end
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

* The DAC unit sources share one gate line with several hundred um2 of gate each, fed
* from the reference stack only, so it settles far more slowly than the op-amps. A gate
* error of 0.25 mV is 0.2 % of the unit current at gm/I near 8, half an LSB at a code
* 256 LSB from midscale. The figure is the last exit from that band around the value at
* 40 us, from the start of the ramp; a line still moving at 40 us fails the bench.
meas tran biasg_end find v(xcore.xdac.biasg) at = 40u
meas tran biasg_35 find v(xcore.xdac.biasg) at = 35u
if abs(biasg_35 - biasg_end) > 0.1m
  echo "startup: DAC gate line still moving at 40 us"
  quit 1
end
let gerr = abs(v(xcore.xdac.biasg) - biasg_end)*1000
* a failed measure leaves the preset, which must not read as a fast line
let tsettle = -1
meas tran tsettle when gerr = 0.25 fall = last
if tsettle < 0
  echo "startup: no exit of the DAC gate line from its band"
  quit 1
end
let tsettle_us = tsettle*1e6
echo "dac_gate_settle_us = $&tsettle_us"
.endc
.end
