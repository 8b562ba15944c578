cahpga loop gain of both stages at 0 dB and of both CMFB loops, Middlebrook's double injection

.include $ROOT/spice/pga_core.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/coarse_stage.spice
.include $ROOT/spice/fine_stage.spice

* supplies, reference and source
vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}
iref avdd iref dc 10u
vcmin cm 0 dc {vdd/2}
rsrcp cm vinp 100
rsrcn cm vinn 100
vclk clk 0 dc 0
vhigh hi 0 dc {dvdd}
vlow lo 0 dc 0

* Chain one: the coarse stage as signoff supplies it (extracted when drawn), its
* differential loop broken at the string ends outside the cell; the fine stage
* from its parts with probes at the op-amp outputs and on its CMFB line.
xbias avdd 0 iref vcm vbn vbp ibdac bias
xdac avdd 0 dvdd 0
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo
+ idacp idacn ibdac offset_dac
xcoarse avdd 0 dvdd 0 vinp vinn midp midn fbp fbn idacp idacn
+ hi lo lo lo lo vcm vbn vbp coarse_stage
vppc fbp midp dc 0 ac 0
vpnc fbn midn dc 0 ac 0
ippc 0 fbp dc 0 ac 0
ipnc 0 fbn dc 0 ac 0

xfamp avdd 0 finp finn outpf outnf vcm vbn vbp cmcloadf opamp_core
xfcmfb avdd 0 voutp voutn vcm vbn cmcdrivef opamp_cmfb
xfnet avdd 0 dvdd 0 midp midn finp finn voutp voutn
+ hi lo lo lo fine_network
vppf voutp outpf dc 0 ac 0
vpnf voutn outnf dc 0 ac 0
ippf 0 voutp dc 0 ac 0
ipnf 0 voutn dc 0 ac 0
vcmf cmcloadf cmcdrivef dc 0 ac 0
icmf 0 cmcloadf dc 0 ac 0
xcomp avdd 0 voutp voutn clk lo comp vbn vbp comparator
cloadp voutp 0 1p
cloadn voutn 0 1p
xfwire 0 finp finn outpf outnf vcm vbn vbp opamp_wires
xroutes 0 midp midn idacp idacn voutp voutn vcm vbn vbp ibdac clk comp lo
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo
+ hi lo lo lo lo hi lo lo lo pga_core_routes

* Chain two, for the coarse CMFB loop alone: the CMC line has no port on the drawn
* cell, so this loop is measured on the schematic parts with their wire estimates.
vcmin2 cm2 0 dc {vdd/2}
rsrcp2 cm2 vinp2 100
rsrcn2 cm2 vinn2 100
xbias2 avdd 0 iref2 vcm2 vbn2 vbp2 ibdac2 bias
iref2 avdd iref2 dc 10u
xdac2 avdd 0 dvdd 0
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo
+ idacp2 idacn2 ibdac2 offset_dac
xcamp2 avdd 0 cinp2 cinn2 midp2 midn2 vcm2 vbn2 vbp2 cmcloadc opamp_core
xccmfb2 avdd 0 midp2 midn2 vcm2 vbn2 cmcdrivec opamp_cmfb
xcnet2 avdd 0 dvdd 0 vinp2 vinn2 cinp2 cinn2 midp2 midn2 idacp2 idacn2
+ hi lo lo lo lo coarse_network
xcwire2 0 cinp2 cinn2 midp2 midn2 midp2 midn2 idacp2 idacn2 coarse_stage_wires
vcmc cmcloadc cmcdrivec dc 0 ac 0
icmc 0 cmcloadc dc 0 ac 0
xfine2 avdd 0 dvdd 0 midp2 midn2 voutp2 voutn2 hi lo lo lo vcm2 vbn2 vbp2 fine_stage
cloadp2 voutp2 0 1p
cloadn2 voutn2 0 1p
xcomp2 avdd 0 voutp2 voutn2 clk lo comp2 vbn2 vbp2 comparator
xroutes2 0 midp2 midn2 idacp2 idacn2 voutp2 voutn2 vcm2 vbn2 vbp2 ibdac2 clk comp2 lo
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo
+ hi lo lo lo lo hi lo lo lo pga_core_routes

.control
* scripts/solved_point.py runs this deck with every node set near a solved operating
* point, from which Newton's method converges at once. Without it, each of the nine
* operating points below took 10 to 50 s of gmin or source stepping, or ended in ngspice's
* transient fallback, whose end lies off the true point (the DAC reference 65 mV high).
* The fallback stays as a last resort, with the supplies ramped in over 2 us.
optran 1 1 1 10n 10u 2u
op
let vcmref = v(vcm)
let cmc = (v(midp) + v(midn))/2 - vcmref
let cmf = (v(voutp) + v(voutn))/2 - vcmref
echo "output common mode against VCM: coarse $&cmc V, fine $&cmf V"

* Each break gets a voltage injection and then a current injection, and
* Middlebrook's combination of the two gives the loop gain. The x side of a
* break drives it and the y side is driven through the injected source.
set xp = midp
set xn = midn
set yp = fbp
set yn = fbn
set pmname = coarse
foreach stage c f

  * differential loop, antisymmetric injection on both sides
  alter vpp$stage acmag = 1
  alter vpn$stage acmag = -1
  ac dec 40 10k 3g
  set vplot = $curplot
  let tv = -(v($xp) - v($xn))/(v($yp) - v($yn))
  alter vpp$stage acmag = 0
  alter vpn$stage acmag = 0
  alter ipp$stage acmag = 1
  alter ipn$stage acmag = -1
  ac dec 40 10k 3g
  alter ipp$stage acmag = 0
  alter ipn$stage acmag = 0
  let ix = i(vpn$stage) - i(vpp$stage)
  let ti = -ix/(ix + 2)
  let tvi = {$vplot}.tv
  let loop = (tvi*ti - 1)/(tvi + ti + 2)
  let loopdb = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fdm when loopdb = 0 fall = 1
  meas ac pdm find phase at = fdm
  let pm = 180 + pdm
  let lowdb = loopdb[0]
  echo "stage $stage differential loop: $&lowdb dB at 10 kHz, crossover $&fdm Hz"
  echo "pm_{$pmname}_deg = $&pm"

  set pmname = fine
  set xp = outpf
  set xn = outnf
  set yp = voutp
  set yn = voutn
end

* common-mode loops, broken on the CMFB line
set pmname = coarse
foreach stage c f
  alter vcm$stage acmag = 1
  ac dec 40 10k 3g
  set vplot = $curplot
  let tv = -v(cmcdrive$stage)/v(cmcload$stage)
  alter vcm$stage acmag = 0
  alter icm$stage acmag = 1
  ac dec 40 10k 3g
  alter icm$stage acmag = 0
  let ix = -i(vcm$stage)
  let ti = -ix/(ix + 1)
  let tvi = {$vplot}.tv
  let loop = (tvi*ti - 1)/(tvi + ti + 2)
  let loopdb = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fcm when loopdb = 0 fall = 1
  meas ac pcm find phase at = fcm
  let pm = 180 + pcm
  let lowdb = loopdb[0]
  echo "stage $stage common-mode loop: $&lowdb dB at 10 kHz, crossover $&fcm Hz"
  echo "pm_cmfb_{$pmname}_deg = $&pm"
  set pmname = fine
end
.endc
.end
