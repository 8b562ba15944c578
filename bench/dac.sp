cahpga offset DAC at every segment carry, through the chain at 0 dB

.include $ROOT/spice/pga_core.spice

* supplies and reference
vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}
iref avdd iref dc 10u

* mixer output at mid-supply through 100 ohm per side
vcmin cm 0 dc {vdd/2}
vinp srcp cm dc 0
vinn cm srcn dc 0
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* comparator clock held low
vclk clksrc 0 dc 0
rclk clksrc clk 50
vcompen comp_en 0 dc 0

* DAC lines from a swept index: index 2k-1 gives code 8k-1, index 2k gives 8k, 255 gives 1023.
* A DC sweep starts each point from the last solution, which a fresh op per code does not.
.func dcode(x) {8*floor((floor(x+0.5)+1)/2) - (floor(x+0.5) - 2*floor(floor(x+0.5)/2))}
.func dmsb(x) {floor(dcode(x)/64)}
.func dmid(x) {floor(dcode(x)/8) - 8*floor(dcode(x)/64)}
vindex index 0 dc 128
bt0 t0 0 v = dvdd*(dmsb(v(index)) > 0 ? 1 : 0)
bt1 t1 0 v = dvdd*(dmsb(v(index)) > 1 ? 1 : 0)
bt2 t2 0 v = dvdd*(dmsb(v(index)) > 2 ? 1 : 0)
bt3 t3 0 v = dvdd*(dmsb(v(index)) > 3 ? 1 : 0)
bt4 t4 0 v = dvdd*(dmsb(v(index)) > 4 ? 1 : 0)
bt5 t5 0 v = dvdd*(dmsb(v(index)) > 5 ? 1 : 0)
bt6 t6 0 v = dvdd*(dmsb(v(index)) > 6 ? 1 : 0)
bt7 t7 0 v = dvdd*(dmsb(v(index)) > 7 ? 1 : 0)
bt8 t8 0 v = dvdd*(dmsb(v(index)) > 8 ? 1 : 0)
bt9 t9 0 v = dvdd*(dmsb(v(index)) > 9 ? 1 : 0)
bt10 t10 0 v = dvdd*(dmsb(v(index)) > 10 ? 1 : 0)
bt11 t11 0 v = dvdd*(dmsb(v(index)) > 11 ? 1 : 0)
bt12 t12 0 v = dvdd*(dmsb(v(index)) > 12 ? 1 : 0)
bt13 t13 0 v = dvdd*(dmsb(v(index)) > 13 ? 1 : 0)
bt14 t14 0 v = dvdd*(dmsb(v(index)) > 14 ? 1 : 0)
bm0 m0 0 v = dvdd*(dmid(v(index)) > 0 ? 1 : 0)
bm1 m1 0 v = dvdd*(dmid(v(index)) > 1 ? 1 : 0)
bm2 m2 0 v = dvdd*(dmid(v(index)) > 2 ? 1 : 0)
bm3 m3 0 v = dvdd*(dmid(v(index)) > 3 ? 1 : 0)
bm4 m4 0 v = dvdd*(dmid(v(index)) > 4 ? 1 : 0)
bm5 m5 0 v = dvdd*(dmid(v(index)) > 5 ? 1 : 0)
bm6 m6 0 v = dvdd*(dmid(v(index)) > 6 ? 1 : 0)
bb0 b0 0 v = dvdd*(dcode(v(index)) - 2*floor(dcode(v(index))/2))
bb1 b1 0 v = dvdd*(floor(dcode(v(index))/2) - 2*floor(dcode(v(index))/4))
bb2 b2 0 v = dvdd*(floor(dcode(v(index))/4) - 2*floor(dcode(v(index))/8))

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

xcore avdd 0 dvdd 0 vinp vinn voutp voutn iref clk comp comp_en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ m0 m1 m2 m3 m4 m5 m6 b0 b1 b2
+ c0 c8 c16 c24 c32 f0 f2 f4 f6
+ pga_core

* ADC input load
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
* chain gain at 0 dB with the DAC at midscale (index 128 is code 512)
alter vindex dc = 128
dc vinp -0.002 0.002 0.004
let vout = v(voutp) - v(voutn)
let vminus = vout[0]
let vplus = vout[1]
echo "dacgain 0.004 $&vplus $&vminus"

* codes 0, 8k-1 and 8k for k = 1..127, and 1023
dc vindex 0 255 1
let vout = v(voutp) - v(voutn)
let index = floor(v(index) + 0.5)
let codes = 8*floor((index + 1)/2) - (index - 2*floor(index/2))
let k = 0
while k < length(vout)
  let code = codes[k]
  let out = vout[k]
  echo "dacpoint $&code $&out"
  let k = k + 1
end
.endc
.end
