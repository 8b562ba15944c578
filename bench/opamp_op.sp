cahpga coarse op-amp operating point with 10 mV of delvto on one first-stage load

* The coarse op-amp is rebuilt here from its schematic parts, because the
* drawn coarse stage comes back flat and renumbered and its devices can't be probed.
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

* coarse stage at 0 dB, the op-amp under test
xcamp avdd 0 cinp cinn midp midn vcm vbn vbp cmcc opamp_core
xccmfb avdd 0 midp midn vcm vbn cmcc opamp_cmfb
xcwire 0 cinp cinn midp midn vcm vbn vbp opamp_wires
xcnet avdd 0 dvdd 0 vinp vinn cinp cinn midp midn idacp idacn
+ hi lo lo lo lo coarse_network

* fine stage at 0 dB as its load
xfamp avdd 0 finp finn voutp voutn vcm vbn vbp cmcf opamp_core
xfcmfb avdd 0 voutp voutn vcm vbn cmcf opamp_cmfb
xfwire 0 finp finn voutp voutn vcm vbn vbp opamp_wires
xfnet avdd 0 dvdd 0 midp midn finp finn voutp voutn
+ hi lo lo lo fine_network

* comparator and ADC input load
xcomp avdd 0 voutp voutn clk lo comp vbn vbp comparator
cloadp voutp 0 1p
cloadn voutn 0 1p

* The start-up devices are switches, off in normal operation, so they are left out of the count.
.control
set core = n.xcamp
set cmfb = n.xccmfb
set nmos = ( xtail xinp xinn xcnp xcnn xsp xsn xbcps xbcf xbcs xbcd )
set pmos = ( xcpp xcpn xlbp xlbn xlcp xlcn xop xon xbcp xbcn )
set nmos_cmfb = ( xcta xctb xca xcb )
set pmos_cmfb = ( xda xdb )

* nominal first-stage outputs
op
let apnom = v(xcamp.ap)
let annom = v(xcamp.an)
set nomplot = $curplot
setplot const
let worst = 0
let unsaturated = 0
let leastall = 1

* one load at a time: a VBP finger, then the CMFB-driven fingers
foreach load xlbp xlcp
  alter @{$core}.{$load}.nsg13_lv_pmos[delvto] = 0.01
  op
  let shiftp = abs(v(xcamp.ap) - {$nomplot}.apnom) * 1000
  let shiftn = abs(v(xcamp.an) - {$nomplot}.annom) * 1000
  echo "delvto on $load: ap moves $&shiftp mV, an moves $&shiftn mV"
  if shiftp > worst
    let worst = shiftp
  end
  if shiftn > worst
    let worst = shiftn
  end

  * saturation margin |vds| - |vdsat| of every op-amp device, 50 mV required
  let count = 0
  let least = 1
  foreach dev $nmos
    let margin = abs(@{$core}.{$dev}.nsg13_lv_nmos[vds]) - abs(@{$core}.{$dev}.nsg13_lv_nmos[vdss])
    echo "  $dev margin $&margin V"
    if margin < least
      let least = margin
      set leastdev = $dev
    end
    if margin < 0.05
      echo "  $dev out of saturation, margin $&margin V"
      let count = count + 1
    end
  end
  foreach dev $pmos
    let margin = abs(@{$core}.{$dev}.nsg13_lv_pmos[vds]) - abs(@{$core}.{$dev}.nsg13_lv_pmos[vdss])
    echo "  $dev margin $&margin V"
    if margin < least
      let least = margin
      set leastdev = $dev
    end
    if margin < 0.05
      echo "  $dev out of saturation, margin $&margin V"
      let count = count + 1
    end
  end
  foreach dev $nmos_cmfb
    let margin = abs(@{$cmfb}.{$dev}.nsg13_lv_nmos[vds]) - abs(@{$cmfb}.{$dev}.nsg13_lv_nmos[vdss])
    echo "  $dev margin $&margin V"
    if margin < least
      let least = margin
      set leastdev = $dev
    end
    if margin < 0.05
      echo "  $dev out of saturation, margin $&margin V"
      let count = count + 1
    end
  end
  foreach dev $pmos_cmfb
    let margin = abs(@{$cmfb}.{$dev}.nsg13_lv_pmos[vds]) - abs(@{$cmfb}.{$dev}.nsg13_lv_pmos[vdss])
    echo "  $dev margin $&margin V"
    if margin < least
      let least = margin
      set leastdev = $dev
    end
    if margin < 0.05
      echo "  $dev out of saturation, margin $&margin V"
      let count = count + 1
    end
  end
  echo "  least saturation margin $&least V ($leastdev)"
  if least < leastall
    let leastall = least
  end
  if count > unsaturated
    let unsaturated = count
  end
  alter @{$core}.{$load}.nsg13_lv_pmos[delvto] = 0
end

let leastmv = leastall * 1000
echo "least_margin_mv = $&leastmv"
echo "cm1_shift_mv = $&worst"
echo "unsaturated = $&unsaturated"
.endc
.end
