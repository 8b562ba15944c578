cahpga offset DAC at every segment carry, through the chain at 0 dB

.include $ROOT/spice/pga_core.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/coarse_stage.spice
.include $ROOT/spice/fine_stage.spice

* supplies and reference
vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}
iref avdd iref dc 10u

* mixer output at mid-supply through 100 ohm per side
vcmin cm 0 dc {vdd/2}
vinp srcp cm dc 0 pwl(0 0 1 0)
vinn cm srcn dc 0
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* comparator clock held low
vclk clksrc 0 dc 0
rclk clksrc clk 50
vcompen comp_en 0 dc 0

* DAC lines from a stepped index: index 2k-1 holds code 8k-1, index 2k holds 8k, 255 holds 1023.
* A DC sweep of the code fell back to gmin stepping at about half its points, because the
* steering inverters flip rail to rail in one Newton step. Stepping the code in a transient,
* with each line moving over one 2 ns edge, passes every flip without that.
.func icode(i) {4*i + 3*(i - 2*floor(i/2))}
.func tline(c, k) {c >= 64*(k + 1) ? 1 : 0}
.func mline(c, k) {floor(c/8) - 8*floor(c/64) > k ? 1 : 0}
.func bline(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.func blend(now, next, x) {now + (next - now)*(x - floor(x))}
vindex index 0 dc 0 pwl(0 0 1 1)
bt0 t0 0 v = dvdd*blend(tline(icode(floor(v(index))), 0), tline(icode(floor(v(index)) + 1), 0), v(index))
bt1 t1 0 v = dvdd*blend(tline(icode(floor(v(index))), 1), tline(icode(floor(v(index)) + 1), 1), v(index))
bt2 t2 0 v = dvdd*blend(tline(icode(floor(v(index))), 2), tline(icode(floor(v(index)) + 1), 2), v(index))
bt3 t3 0 v = dvdd*blend(tline(icode(floor(v(index))), 3), tline(icode(floor(v(index)) + 1), 3), v(index))
bt4 t4 0 v = dvdd*blend(tline(icode(floor(v(index))), 4), tline(icode(floor(v(index)) + 1), 4), v(index))
bt5 t5 0 v = dvdd*blend(tline(icode(floor(v(index))), 5), tline(icode(floor(v(index)) + 1), 5), v(index))
bt6 t6 0 v = dvdd*blend(tline(icode(floor(v(index))), 6), tline(icode(floor(v(index)) + 1), 6), v(index))
bt7 t7 0 v = dvdd*blend(tline(icode(floor(v(index))), 7), tline(icode(floor(v(index)) + 1), 7), v(index))
bt8 t8 0 v = dvdd*blend(tline(icode(floor(v(index))), 8), tline(icode(floor(v(index)) + 1), 8), v(index))
bt9 t9 0 v = dvdd*blend(tline(icode(floor(v(index))), 9), tline(icode(floor(v(index)) + 1), 9), v(index))
bt10 t10 0 v = dvdd*blend(tline(icode(floor(v(index))), 10), tline(icode(floor(v(index)) + 1), 10), v(index))
bt11 t11 0 v = dvdd*blend(tline(icode(floor(v(index))), 11), tline(icode(floor(v(index)) + 1), 11), v(index))
bt12 t12 0 v = dvdd*blend(tline(icode(floor(v(index))), 12), tline(icode(floor(v(index)) + 1), 12), v(index))
bt13 t13 0 v = dvdd*blend(tline(icode(floor(v(index))), 13), tline(icode(floor(v(index)) + 1), 13), v(index))
bt14 t14 0 v = dvdd*blend(tline(icode(floor(v(index))), 14), tline(icode(floor(v(index)) + 1), 14), v(index))
bm0 m0 0 v = dvdd*blend(mline(icode(floor(v(index))), 0), mline(icode(floor(v(index)) + 1), 0), v(index))
bm1 m1 0 v = dvdd*blend(mline(icode(floor(v(index))), 1), mline(icode(floor(v(index)) + 1), 1), v(index))
bm2 m2 0 v = dvdd*blend(mline(icode(floor(v(index))), 2), mline(icode(floor(v(index)) + 1), 2), v(index))
bm3 m3 0 v = dvdd*blend(mline(icode(floor(v(index))), 3), mline(icode(floor(v(index)) + 1), 3), v(index))
bm4 m4 0 v = dvdd*blend(mline(icode(floor(v(index))), 4), mline(icode(floor(v(index)) + 1), 4), v(index))
bm5 m5 0 v = dvdd*blend(mline(icode(floor(v(index))), 5), mline(icode(floor(v(index)) + 1), 5), v(index))
bm6 m6 0 v = dvdd*blend(mline(icode(floor(v(index))), 6), mline(icode(floor(v(index)) + 1), 6), v(index))
bb0 b0 0 v = dvdd*blend(bline(icode(floor(v(index))), 0), bline(icode(floor(v(index)) + 1), 0), v(index))
bb1 b1 0 v = dvdd*blend(bline(icode(floor(v(index))), 1), bline(icode(floor(v(index)) + 1), 1), v(index))
bb2 b2 0 v = dvdd*blend(bline(icode(floor(v(index))), 2), bline(icode(floor(v(index)) + 1), 2), v(index))

* taps at 0 dB in both stages
vc0 c0 0 dc {dvdd}
vc8 c8 0 dc 0
vc16 c16 0 dc 0
vc24 c24 0 dc 0
vc32 c32 0 dc 0
vf0 f0 0 dc {dvdd}
vf2 f2 0 dc 0
vf4 f4 0 dc 0
vf6 f6 0 dc 0

* The chain is built from its blocks as pga_core builds it, with the coarse stage from its
* schematic parts. Every figure here is a DC value, which the capacitance-only extraction
* leaves alone, and stepping the extracted stage needed a 2 ns step limit (11 min a run)
* to read each held value to 0.03 LSB.
xbias avdd 0 iref vcm vbn vbp ibdac bias
xcoarse avdd 0 dvdd 0 vinp vinn midp midn midp midn idacp idacn
+ c0 c8 c16 c24 c32 vcm vbn vbp coarse_stage_parts
xfine avdd 0 dvdd 0 midp midn voutp voutn
+ f0 f2 f4 f6 vcm vbn vbp fine_stage
xdac avdd 0 dvdd 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ m0 m1 m2 m3 m4 m5 m6 b0 b1 b2
+ idacp idacn ibdac offset_dac
xcomp avdd 0 voutp voutn clk comp_en comp vbn vbp comparator
xroutes 0 midp midn idacp idacn voutp voutn vcm vbn vbp ibdac clk comp comp_en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ m0 m1 m2 m3 m4 m5 m6 b0 b1 b2
+ c0 c8 c16 c24 c32 f0 f2 f4 f6 pga_core_routes

* ADC input load
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
setplot const
let count = 256
let hold = 200e-9
let edge = 2e-9
let start = 600e-9

* Chain gain at 0 dB from a 4 mV step on one input at code 0, before the codes are stepped.
* A DC sweep of the input first gave this gain, but its first point sometimes settled as if
* the DAC were at code 0 while the index asked for midscale, which put the gain near 10.
let inputs = vector(10)
let inputs[0] = 0
let inputs[1] = -0.002
let inputs[2] = start - hold
let inputs[3] = -0.002
let inputs[4] = start - hold + edge
let inputs[5] = 0.002
let inputs[6] = start
let inputs[7] = 0.002
let inputs[8] = start + edge
let inputs[9] = 0
alter @vinp[pwl] = inputs

* Each index is held for 200 ns, which settles the chain to a small part of an LSB.
* The 10 ns step limit keeps the integration error of each held value near 0.002 LSB.
let corners = vector(4*count)
let k = 0
while k < count
  let corners[4*k] = start + k*hold + edge
  let corners[4*k + 1] = k
  let corners[4*k + 2] = start + (k + 1)*hold
  let corners[4*k + 3] = k
  let k = k + 1
end
alter @vindex[pwl] = corners
let stop = start + count*hold
tran 10n $&stop

* every value read 10 ns before the end of its hold, from the waveform on the 10 ns grid
let vout = v(voutp) - v(voutn)
linearize vout
let vminus = vout[floor((const.start - const.hold)/10n + 0.5) - 1]
let vplus = vout[floor(const.start/10n + 0.5) - 1]
echo "dacgain 0.004 $&vplus $&vminus"

* codes 0, 8k-1 and 8k for k = 1..127, and 1023
let k = 0
while k < const.count
  let out = vout[floor((const.start + (k + 1)*const.hold)/10n + 0.5) - 1]
  let code = 4*k + 3*(k - 2*floor(k/2))
  echo "dacpoint $&code $&out"
  let k = k + 1
end
.endc
.end
