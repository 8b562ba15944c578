cahpga comparator offset and hysteresis from a slow differential ramp, then quiet with EN low

.param step=0.1m cycles=80 tclk=50n
.param span={step*cycles}
.param tup={5.5*tclk}
.param tpeak={tup + cycles*tclk}
.param tlow={tpeak + cycles*tclk}
.param toff={tlow + 4*tclk}
.param trise={toff + 8*tclk}
.param tend={trise + 8*tclk}

* supply and bias
* The reference source and its pin carry about 1 pF. Without it the reference
* node has almost no capacitance, and in some mismatch samples the time step
* collapsed there when the latch reset.
vavdd avdd 0 dc {vdd}
iref avdd iref dc 10u
ciref iref 0 1p
xbias avdd 0 iref vcm vbn vbp ibdac bias

* Each side is driven through 5 kohm with 1 pF to ground, which stands in for
* the fine stage output and the ADC input. The differential input ramps from
* -span/2 to +span/2 and back by one step a cycle, half a step off the grid,
* so that no clock edge samples it at exactly zero. With EN low it holds for
* eight cycles and then ramps up again, which must not reach OUT.
vcmsrc cm 0 dc {vdd/2}
vdiffp srcp cm pwl(0 {-span/4} {tup} {-span/4} {tpeak} {span/4} {tlow} {-span/4} {trise} {-span/4} {tend} {span/4})
vdiffn cm srcn pwl(0 {-span/4} {tup} {-span/4} {tpeak} {span/4} {tlow} {-span/4} {trise} {-span/4} {tend} {span/4})
rsrcp srcp inp 5k
rsrcn srcn inn 5k
cinp inp 0 1p
cinn inn 0 1p

* 20 MHz clock with 1 ns edges through 50 ohm, rising edges 1 ns into each cycle
vclk clksrc 0 pulse(0 {vdd} 0.5n 1n 1n 24n {tclk})
rclk clksrc clk 50

* EN falls in the low phase of the clock, four cycles after the down ramp
ven ensrc 0 pwl(0 {vdd} {toff - 10n} {vdd} {toff - 9n} 0)
ren ensrc en 50

xcomp avdd 0 inp inn clk en out vbn vbp comparator

* controller input: one logic inverter
xlp outb out avdd avdd sg13_lv_pmos w=1u l=0.13u
xln outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u

.csparam tup={tup} tpeak={tpeak} tlow={tlow} toff={toff} trise={trise} tend={tend}
.csparam tsettle={tup + 4*tclk} tquiet={toff + 2*tclk} stepmv={step*1000} half={vdd/2} tclk={tclk}

.control
save v(out) v(inp) v(inn) v(srcp) v(srcn) v(xcomp.latchclk) i(vavdd)
tran 0.2n $&tend 0 0.5n
let tlast = time[length(time) - 1]
if tlast < const.tend*0.999
  echo "comparator: transient stopped at $&tlast s"
  quit 1
end
let dsrc = (v(srcp) - v(srcn))*1000
let kdiff = ((v(inp) - v(inn)) - (v(srcp) - v(srcn)))*1000
let kcm = ((v(inp) + v(inn))/2 - (v(srcp) + v(srcn))/2)*1000

* first decision high on the way up, first low on the way down
* A failed measure leaves its vector unset, so both start below their window.
let tuptrip = -1
let tdntrip = -1
meas tran tuptrip when v(out) = $&half rise = 1 from = $&tup
meas tran tdntrip when v(out) = $&half fall = 1 from = $&tpeak
if tuptrip < const.tup
  echo "comparator: no trip on the rising ramp"
  quit 1
end
if tdntrip < const.tpeak
  echo "comparator: no trip on the falling ramp"
  quit 1
end
if tdntrip > const.tlow
  echo "comparator: no trip on the falling ramp"
  quit 1
end

* The first high decision is taken up to one step above the trip point, and the
* first low one up to one step below it, so their mean needs no correction and
* their difference is the hysteresis plus up to one step.
meas tran vup find dsrc at = tuptrip
meas tran vdn find dsrc at = tdntrip
let offset = abs(vup + vdn)/2
let hyst = vup - vdn
echo "trip points: $&vup mV rising, $&vdn mV falling"
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hyst"

* OUT delay after the clock edge that took the first high decision, 0.05 mV overdrive
let edge = floor(tuptrip/const.tclk)*const.tclk + 1n
let delay = (tuptrip - edge)*1e9
echo "decision_ns = $&delay"

* kickback at the inputs while deciding, common mode and differential
meas tran kcmmax max kcm from = $&tsettle to = $&tlow
meas tran kcmmin min kcm from = $&tsettle to = $&tlow
meas tran kdmax max kdiff from = $&tsettle to = $&tlow
meas tran kdmin min kdiff from = $&tsettle to = $&tlow
let kickcm = max(abs(kcmmax), abs(kcmmin))
let kickdiff = max(abs(kdmax), abs(kdmin))
echo "kickback_cm_mv = $&kickcm"
echo "kickback_diff_mv = $&kickdiff"

* EN low: latch clock held, inputs undisturbed, OUT held low through the last ramp
meas tran qcmmax max kcm from = $&tquiet to = $&trise
meas tran qcmmin min kcm from = $&tquiet to = $&trise
meas tran qdmax max kdiff from = $&tquiet to = $&trise
meas tran qdmin min kdiff from = $&tquiet to = $&trise
meas tran clkmax max v(xcomp.latchclk) from = $&tquiet to = $&tend
meas tran outmax max v(out) from = $&toff to = $&tend
let quietin = max(max(abs(qcmmax), abs(qcmmin)), max(abs(qdmax), abs(qdmin)))*1000
let latchclk = clkmax*1000
let outheld = outmax*1000
echo "disabled_input_uv = $&quietin"
echo "disabled_latch_clock_mv = $&latchclk"
echo "disabled_out_mv = $&outheld"

* supply current ripple, deciding and disabled
meas tran idden pp i(vavdd) from = $&tsettle to = $&tlow
meas tran idddis pp i(vavdd) from = $&tquiet to = $&tend
let ienable = idden*1e6
let idisable = idddis*1e6
echo "supply ripple: $&ienable uA peak to peak deciding, $&idisable uA with EN low"
.endc
.end
