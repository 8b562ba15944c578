cahpga gain of the 20 settings at 100 kHz and the -3 dB point at 38 dB

.param coarse=0 fine=0
.include $ROOT/bench/fixture.spice

* The taps are moved with alterparam and reset, since an operating point
* that starts from the previous setting often fails to converge.
.control
* At fast_hot and -40 C gmin and source stepping fail and ngspice's own transient
* fallback stops with a too small time step, so the fallback ramps the supplies in.
optran 1 1 1 10n 10u 2u
setplot const
let worst = 0

* every setting, differential input of 1 V AC
let g = 0
while g < 20
  let ctap = floor(g/4)
  let ftap = g - 4*ctap
  alterparam coarse = $&ctap
  alterparam fine = $&ftap
  reset
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  ac lin 1 100k 100k
  let gdb = db(v(voutp) - v(voutn))
  let err = gdb - 2*g
  echo "setting $&g: $&gdb dB, error $&err dB"
  if abs(err) > worst
    let worst = abs(err)
  end
  let g = g + 1
end
echo "error_db = $&worst"

* -3 dB point at 38 dB, where the loop leaves the taps
ac dec 50 100k 100meg
let gdb = db(v(voutp) - v(voutn))
let edge = gdb[0] - 3
meas ac f3db when gdb = edge fall = 1
let bw = f3db / 1e6
echo "bw_mhz = $&bw"
.endc
.end
