cahpga model parameters: chain gain at 38 dB at 100 kHz and its -3 dB point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/bench/fixture.spice

* 38 dB, DAC at code 511, the code nearest zero at the output, whatever the row's offset
.param vos=0 code=511 coarse=4 fine=3

* The model runs at 38 dB alone, so the other 19 settings are not simulated. The last
* fallback of the operating point ramps the supplies in, as in the gain bench.
.control
optran 1 1 1 10n 10u 2u
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac dec 50 100k 100meg
let gain = mag(v(voutp) - v(voutn))
let gain100k = gain[0]
echo "gainpoint 19 $&gain100k"

* -3 dB point from the 100 kHz gain
let gdb = db(v(voutp) - v(voutn))
let edge = gdb[0] - 3
meas ac f3db when gdb = edge fall = 1
echo "bandwidth $&f3db"
.endc
.end
