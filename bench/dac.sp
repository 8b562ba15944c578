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

* DAC lines from a stepped index through codes 0, both sides of the fifteen MSB carries
* (63, 64 ... 959, 960), both sides of the seven middle carries with T0 to T7 high
* (519, 520 ... 567, 568) and 1023, in rising order. A middle carry compares one middle
* part with the LSB parts whatever the MSB lines. On the 256 indices of the former bench
* its 16 repeats differed by 0.015 LSB at most, and the one with T0 to T7 high came within
* 0.004 LSB of the least (notes on the run time of the dac, psrr and model benches).
* A DC sweep of the code fell back to gmin stepping at about half its points, because the
* steering inverters flip rail to rail in one Newton step. Stepping the code in a transient,
* with each line moving over one 2 ns edge, passes every flip without that.
* The code of the index held now and of the next one, from a table. Each is half a code
* above the integer, so that no floor below lands on the wrong side of a whole number.
bnow codenow 0 v = pwl(floor(v(index)),
+ 0, 0.5, 1, 63.5, 2, 64.5, 3, 127.5, 4, 128.5, 5, 191.5, 6, 192.5, 7, 255.5,
+ 8, 256.5, 9, 319.5, 10, 320.5, 11, 383.5, 12, 384.5, 13, 447.5, 14, 448.5,
+ 15, 511.5, 16, 512.5, 17, 519.5, 18, 520.5, 19, 527.5, 20, 528.5, 21, 535.5,
+ 22, 536.5, 23, 543.5, 24, 544.5, 25, 551.5, 26, 552.5, 27, 559.5, 28, 560.5,
+ 29, 567.5, 30, 568.5, 31, 575.5, 32, 576.5, 33, 639.5, 34, 640.5, 35, 703.5,
+ 36, 704.5, 37, 767.5, 38, 768.5, 39, 831.5, 40, 832.5, 41, 895.5, 42, 896.5,
+ 43, 959.5, 44, 960.5, 45, 1023.5)
bnext codenext 0 v = pwl(floor(v(index)) + 1,
+ 0, 0.5, 1, 63.5, 2, 64.5, 3, 127.5, 4, 128.5, 5, 191.5, 6, 192.5, 7, 255.5,
+ 8, 256.5, 9, 319.5, 10, 320.5, 11, 383.5, 12, 384.5, 13, 447.5, 14, 448.5,
+ 15, 511.5, 16, 512.5, 17, 519.5, 18, 520.5, 19, 527.5, 20, 528.5, 21, 535.5,
+ 22, 536.5, 23, 543.5, 24, 544.5, 25, 551.5, 26, 552.5, 27, 559.5, 28, 560.5,
+ 29, 567.5, 30, 568.5, 31, 575.5, 32, 576.5, 33, 639.5, 34, 640.5, 35, 703.5,
+ 36, 704.5, 37, 767.5, 38, 768.5, 39, 831.5, 40, 832.5, 41, 895.5, 42, 896.5,
+ 43, 959.5, 44, 960.5, 45, 1023.5, 46, 1023.5)
.func tline(c, k) {c >= 64*(k + 1) ? 1 : 0}
.func mline(c, k) {floor(c/8) - 8*floor(c/64) > k ? 1 : 0}
.func bline(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.func blend(now, next, x) {now + (next - now)*(x - floor(x))}
vindex index 0 dc 0 pwl(0 0 1 1)
bt0 t0 0 v = dvdd*blend(tline(v(codenow), 0), tline(v(codenext), 0), v(index))
bt1 t1 0 v = dvdd*blend(tline(v(codenow), 1), tline(v(codenext), 1), v(index))
bt2 t2 0 v = dvdd*blend(tline(v(codenow), 2), tline(v(codenext), 2), v(index))
bt3 t3 0 v = dvdd*blend(tline(v(codenow), 3), tline(v(codenext), 3), v(index))
bt4 t4 0 v = dvdd*blend(tline(v(codenow), 4), tline(v(codenext), 4), v(index))
bt5 t5 0 v = dvdd*blend(tline(v(codenow), 5), tline(v(codenext), 5), v(index))
bt6 t6 0 v = dvdd*blend(tline(v(codenow), 6), tline(v(codenext), 6), v(index))
bt7 t7 0 v = dvdd*blend(tline(v(codenow), 7), tline(v(codenext), 7), v(index))
bt8 t8 0 v = dvdd*blend(tline(v(codenow), 8), tline(v(codenext), 8), v(index))
bt9 t9 0 v = dvdd*blend(tline(v(codenow), 9), tline(v(codenext), 9), v(index))
bt10 t10 0 v = dvdd*blend(tline(v(codenow), 10), tline(v(codenext), 10), v(index))
bt11 t11 0 v = dvdd*blend(tline(v(codenow), 11), tline(v(codenext), 11), v(index))
bt12 t12 0 v = dvdd*blend(tline(v(codenow), 12), tline(v(codenext), 12), v(index))
bt13 t13 0 v = dvdd*blend(tline(v(codenow), 13), tline(v(codenext), 13), v(index))
bt14 t14 0 v = dvdd*blend(tline(v(codenow), 14), tline(v(codenext), 14), v(index))
bm0 m0 0 v = dvdd*blend(mline(v(codenow), 0), mline(v(codenext), 0), v(index))
bm1 m1 0 v = dvdd*blend(mline(v(codenow), 1), mline(v(codenext), 1), v(index))
bm2 m2 0 v = dvdd*blend(mline(v(codenow), 2), mline(v(codenext), 2), v(index))
bm3 m3 0 v = dvdd*blend(mline(v(codenow), 3), mline(v(codenext), 3), v(index))
bm4 m4 0 v = dvdd*blend(mline(v(codenow), 4), mline(v(codenext), 4), v(index))
bm5 m5 0 v = dvdd*blend(mline(v(codenow), 5), mline(v(codenext), 5), v(index))
bm6 m6 0 v = dvdd*blend(mline(v(codenow), 6), mline(v(codenext), 6), v(index))
bb0 b0 0 v = dvdd*blend(bline(v(codenow), 0), bline(v(codenext), 0), v(index))
bb1 b1 0 v = dvdd*blend(bline(v(codenow), 1), bline(v(codenext), 1), v(index))
bb2 b2 0 v = dvdd*blend(bline(v(codenow), 2), bline(v(codenext), 2), v(index))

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

* Newton from zero fails, and gmin stepping then folds in about one mismatch sample in three
* at the comparator, whose SR latch holds either state with the clock low and whose latch tail
* and keeper nodes hang on leakage; seven of 20 samples took ngspice's transient fallback.
* From the tt operating point of every node Newton converges directly in 5 to 14 iterations
* at tt, fast_hot and in those samples (notes on the run time of the dac, psrr and model benches).
.include $ROOT/bench/dac_nodeset.spice

.control
setplot const
let count = 46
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

* code of each index, as in the table of bnow
let k = 0
while k < const.count
  let out = vout[floor((const.start + (k + 1)*const.hold)/10n + 0.5) - 1]
  let msbpair = k - 14*(k ge 31)
  let midpair = k - 16
  let code = (k ge 1)*(k lt 17)*(64*floor((k + 1)/2) - (k - 2*floor(k/2)))
  let code = code + (k ge 17)*(k lt 31)*(512 + 8*floor((midpair + 1)/2) - (midpair - 2*floor(midpair/2)))
  let code = code + (k ge 31)*(k lt 45)*(64*floor((msbpair + 1)/2) - (msbpair - 2*floor(msbpair/2)))
  let code = code + (k ge 45)*1023
  echo "dacpoint $&code $&out"
  let k = k + 1
end
.endc
.end
