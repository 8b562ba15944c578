cahpga input-referred supply rejection at 1 MHz and 38 dB, DAC trimmed to null the output

.param coarse=4 fine=3
.include $ROOT/bench/fixture.spice

* At 38 dB the plates of the two coarse feedback capacitors that are switched out keep no
* DC path but the leakage of their off switches. That current crosses zero near 0.45 V and
* runs the wrong way between 0.3 and 0.4 V, so with a 1 pS shunt the gmin stepping from 0 V
* folds there, and in about one mismatch sample in three every operating point fell back to
* ngspice's transient one. A 10 pS shunt keeps the plates monotonic and moves the output by
* under 10 uV (notes on the run time of the dac, psrr and model benches).
.option rshunt=1e11
.options keepopinfo
.csparam level={dvdd}

.control
set level = "$&level"
set worst = 1000

* trims against no input offset and 20 mV of each sign
* Vectors live in the plot of the last analysis, so the trim state is kept in variables.
* Every op and every AC starts cold in ngspice, so each trim takes as few as it can: at no
* offset one op at midscale and one 8 LSB toward the null give the slope, and the code on
* that line is the trim. An offset trim starts from the null at no offset moved by the
* offset over the measured LSB, and one op there puts it on the line. The rejection
* changes by up to 0.5 dB from one code to the next, so the trim must be the code next
* to the null. The AC on the supply keeps its operating point, which checks that, and a
* code more than 0.55 LSB off the null is moved again.
set null = 512
set slope = 0
set gdc = 0
set signal = 0
foreach offset 0 0.02 -0.02
  let half = $offset/2
  alter vinp dc = $&half
  alter vinn dc = $&half

  * phase 0 halves from midscale until the output leaves the rails, 1 takes the slope,
  * 2 moves an offset trim onto the line, 3 runs the AC at the trim
  if $offset = 0
    set code = 512
    set step = 256
    set phase = 0
  else
    let guess = floor($null - ($offset)*$gdc/$slope + 0.5)
    set code = "$&guess"
    set phase = 2
  end
  set moves = 0
  set last = 0
  set lastout = 0
  repeat 12
    if $phase < 4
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

      * supply to output at the trim, and its operating point
      if $phase = 3
        alter @vavdd[acmag] = 1
        ac lin 1 1meg 1meg
        let supply = mag(v(voutp) - v(voutn))
        set supply = "$&supply"
        alter @vavdd[acmag] = 0
        setplot previous
      else
        op
      end
      let vout = v(voutp) - v(voutn)
      let next = $code

      if $phase = 3
        set lastout = "$&vout"
        if abs(vout) > 0.55*abs($slope)
          let next = floor($code - vout/$slope + 0.5)
          set moves = $moves + 1
          if $moves > 2
            echo "psrr: trim at $offset V still $&vout V off the null at code $code"
            quit 1
          end
        else
          set phase = 4
          let exact = $code - vout/$slope
          if $offset = 0
            set null = "$&exact"
          end
        end
      end
      if $phase = 2
        let next = floor($code - vout/$slope + 0.5)
        if abs(vout) < 0.3
          set phase = 3
        end
      end
      if $phase = 1
        let slope = (vout - $lastout)/($code - $last)
        set slope = "$&slope"
        let next = floor($code - vout/slope + 0.5)
        set phase = 3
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
      if $phase < 3
        set lastout = "$&vout"
      end
      set code = "$&next"
    end
  end
  if $phase < 4
    echo "psrr: no trim found at $offset V"
    quit 1
  end

  * input to output at the trim with no offset: the gain at 1 kHz places the offset trims,
  * and the gain at 1 MHz is the signal for all three, since the code hardly moves it
  if $offset = 0
    alter @vinp[acmag] = 0.5
    alter @vinn[acmag] = 0.5
    ac lin 3 1k 1meg
    let gain = mag(v(voutp) - v(voutn))
    let gdc = gain[0]
    let signal = gain[2]
    set gdc = "$&gdc"
    set signal = "$&signal"
    alter @vinp[acmag] = 0
    alter @vinn[acmag] = 0
  end

  let rejection = 20*log10($signal/$supply)
  echo "psrr trim at $offset V: code $last, output $lastout V, gain $signal, rejection $&rejection dB"
  if rejection < $worst
    set worst = "$&rejection"
  end
end
echo "psrr_db = $worst"
.endc
.end
