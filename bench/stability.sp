cahpga loop gain of both stages at 0 dB and of both CMFB loops, Middlebrook's double injection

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

* bias, and the DAC at midscale
vhigh hi 0 dc {dvdd}
vlow lo 0 dc 0
xbias avdd 0 iref vcm vbn vbp ibdac bias
xdac avdd 0 dvdd 0
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo
+ idacp idacn ibdac offset_dac

* coarse stage at 0 dB, probes at the op-amp outputs and on the CMFB line
xcamp avdd 0 cinp cinn outpc outnc vcm vbn vbp cmcloadc opamp_core
xccmfb avdd 0 midp midn vcm vbn cmcdrivec opamp_cmfb
xcnet avdd 0 dvdd 0 vinp vinn cinp cinn midp midn idacp idacn
+ hi lo lo lo lo coarse_network
vppc midp outpc dc 0 ac 0
vpnc midn outnc dc 0 ac 0
ippc 0 midp dc 0 ac 0
ipnc 0 midn dc 0 ac 0
vcmc cmcloadc cmcdrivec dc 0 ac 0
icmc 0 cmcloadc dc 0 ac 0

* fine stage at 0 dB, same probes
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

* comparator and ADC input load
xcomp avdd 0 voutp voutn clk lo comp vbn vbp comparator
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
op
let vcmref = v(vcm)
let cmc = (v(midp) + v(midn))/2 - vcmref
let cmf = (v(voutp) + v(voutn))/2 - vcmref
echo "output common mode against VCM: coarse $&cmc V, fine $&cmf V"

* Each break gets a voltage injection and then a current injection, and
* Middlebrook's combination of the two gives the loop gain.
set yp = midp
set yn = midn
set pmname = coarse
foreach stage c f

  * differential loop, antisymmetric injection at both outputs
  alter vpp$stage acmag = 1
  alter vpn$stage acmag = -1
  ac dec 40 10k 3g
  set vplot = $curplot
  let tv = -(v(outp$stage) - v(outn$stage))/(v($yp) - v($yn))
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

  * common-mode loop, broken on the CMFB line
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

  set yp = voutp
  set yn = voutn
  set pmname = fine
end
.endc
.end
