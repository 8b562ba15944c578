cahpga input-referred supply rejection at 1 MHz and 38 dB, DAC trimmed to null the output

.param coarse=4 fine=3
.include $ROOT/bench/fixture.spice

.control
op
let level = v(dvdd)
set level = "$&level"
set worst = 1000

* trims against no input offset and 20 mV of each sign
* Vectors live in the plot of the last analysis, so the search state is kept in variables.
foreach offset 0 0.02 -0.02
  let half = $offset/2
  alter vinp dc = $&half
  alter vinn dc = $&half

  * Halve from midscale until the output leaves the rails, take one more code 8 LSB
  * toward the null, and move to the code that the line through both points gives.
  * The rejection hardly depends on the last code, so the null is not polished further.
  set code = 512
  set step = 256
  set phase = 0
  set last = 0
  set lastout = 0
  repeat 12
    if $phase < 3
      let msb = floor($code/64)
      let mid = floor($code/8) - 8*msb
      let lsb = $code - 8*floor($code/8)
      foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
        let val = $level * (msb gt $i)
        alter vt$i dc = $&val
      end
      foreach i 0 1 2 3 4 5 6
        let val = $level * (mid gt $i)
        alter vm$i dc = $&val
      end
      let val = $level * (lsb - 2*floor(lsb/2))
      alter vb0 dc = $&val
      let val = $level * (floor(lsb/2) - 2*floor(lsb/4))
      alter vb1 dc = $&val
      let val = $level * floor(lsb/4)
      alter vb2 dc = $&val
      op
      let vout = v(voutp) - v(voutn)
      let next = $code
      if $phase = 2
        set phase = 3
      end
      if $phase = 1
        let slope = (vout - $lastout)/($code - $last)
        let next = floor($code - vout/slope + 0.5)
        set phase = 2
      end
      if $phase = 0
        if abs(vout) < 0.3
          let next = $code - 8*(2*(vout gt 0) - 1)
          set phase = 1
        else
          let next = $code - $step*(2*(vout gt 0) - 1)
          let half = floor($step/2)
          set step = "$&half"
        end
      end
      let next = max(0, min(1023, next))
      set last = $code
      set lastout = "$&vout"
      set code = "$&next"
    end
  end
  if $phase < 3
    echo "psrr: no trim found at $offset V"
    quit 1
  end

  * supply to output, then input to output, both at 1 MHz
  alter @vavdd[acmag] = 1
  ac lin 1 1meg 1meg
  let supply = mag(v(voutp) - v(voutn))
  set supply = "$&supply"
  alter @vavdd[acmag] = 0
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  ac lin 1 1meg 1meg
  let signal = mag(v(voutp) - v(voutn))
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0

  let rejection = 20*log10(signal/$supply)
  echo "psrr trim at $offset V: code $last, output $lastout V, gain $&signal, rejection $&rejection dB"
  if rejection < $worst
    set worst = "$&rejection"
  end
end
echo "psrr_db = $worst"
.endc
.end
