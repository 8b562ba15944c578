cahpga gain of the 20 settings at 100 kHz and the -3 dB point at 38 dB

.param coarse=0 fine=0
.include $ROOT/bench/fixture.spice

* scripts/solved_point.py runs this deck with every node set near a solved operating point of
* the coarse tap in use, which the .if that it adds picks again on every reset. From there
* Newton's method converges for each fine tap. From a cold start, gmin and source stepping
* failed at up to 11 of the 21 points, and 8 of them at fast_hot ended in the transient fallback.
.control
* The fallback stays as a last resort, with the supplies ramped in, since at fast_hot and
* -40 C ngspice's own transient fallback stops with a too small time step.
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
