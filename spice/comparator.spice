* cahpga comparator: complementary-input preamp, StrongARM latch, SR latch

.subckt comparator_nor a b y DVDD DVSS
xpa mid a DVDD DVDD sg13_lv_pmos w=2u l=0.13u          $ two in series, twice the inverter
xpb y b mid DVDD sg13_lv_pmos w=2u l=0.13u
xna y a DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u          $ logic size
xnb y b DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u          $ logic size
.ends comparator_nor

.subckt comparator_nor_strong a b y DVDD DVSS
xpa mid a DVDD DVDD sg13_lv_pmos w=6u l=0.13u          $ drives the latch clock, 10 fF
xpb y b mid DVDD sg13_lv_pmos w=6u l=0.13u
xna y a DVSS DVSS sg13_lv_nmos w=1.5u l=0.13u
xnb y b DVSS DVSS sg13_lv_nmos w=1.5u l=0.13u
.ends comparator_nor_strong

.subckt comparator_inv a y DVDD DVSS
xp y a DVDD DVDD sg13_lv_pmos w=1u l=0.13u             $ logic size
xn y a DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u           $ logic size
.ends comparator_inv

.subckt comparator AVDD AVSS INP INN CLK EN OUT VBN VBP

* estimated wire loads, 0.1 fF per um of the planned route
cwinp INP AVSS 3f                                      $ 30 um, pin to both pairs
cwinn INN AVSS 3f                                      $ 30 um
cwpp pp AVSS 2.5f                                      $ 25 um, preamp to latch
cwpn pn AVSS 2.5f                                      $ 25 um
cwclk latchclk AVSS 2.5f                               $ 25 um, clock gate to latch

* preamp, NMOS pair
xtn tailn VBN AVSS AVSS sg13_lv_nmos w=12u l=1u ng=3   $ three VBN fingers, 30 uA for the larger pair
xnp pn INP tailn AVSS sg13_lv_nmos w=30u l=1.5u ng=6   $ 45 um2, 2.3 times the area at the same W/L
xnn pp INN tailn AVSS sg13_lv_nmos w=30u l=1.5u ng=6   $ same as xnp

* preamp, PMOS pair, carries the gain where the NMOS pair runs out of headroom
xtp tailp VBP AVDD AVDD sg13_lv_pmos w=48u l=1u ng=3   $ three VBP fingers, 30 uA
xpp pn INP tailp AVDD sg13_lv_pmos w=60u l=0.75u ng=12 $ 45 um2, wide and short for a low vsg at 0.6 V inputs
xpn pp INN tailp AVDD sg13_lv_pmos w=60u l=0.75u ng=12 $ same as xpp

* preamp loads to a divider at mid-supply, which takes the tail mismatch
xlp pp pmid AVSS rsil w=0.5u l=1570u                   $ 22 kohm, gain 10, 70 MHz
xln pn pmid AVSS rsil w=0.5u l=1570u                   $ 22 kohm
xmu AVDD pmid AVSS rsil w=0.5u l=1800u                 $ 25 kohm, holds pmid at AVDD/2
xmd pmid AVSS AVSS rsil w=0.5u l=1800u                 $ 25 kohm

* clock gate: EN is latched while CLK is low, so a change of EN never cuts or
* starts an evaluation phase halfway, and with EN low the latch stays in reset
xgci CLK clkb AVDD AVSS comparator_inv
xgtp gmid CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u       $ tristate inverter, open while CLK is low
xgtq enb EN gmid AVDD sg13_lv_pmos w=1u l=0.13u
xgtn enb EN gnid AVSS sg13_lv_nmos w=0.5u l=0.13u
xgto gnid clkb AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u
xgli enb enl AVDD AVSS comparator_inv
xgfp fmid enl AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u     $ weak keeper, closed while CLK is high
xgfq enb clkb fmid AVDD sg13_lv_pmos w=0.3u l=0.13u
xgfn enb CLK fnid AVSS sg13_lv_nmos w=0.3u l=0.13u
xgfo fnid enl AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
xgate clkb enb latchclk AVDD AVSS comparator_nor_strong

* Both preamp outputs dip when the latch fires and jump when it resets, and the
* preamp pairs carry that to the inputs as common-mode kickback. The latch clock
* pushes the other way through xkp and xkn, which cut it from 6.3 to 1.8 mV at
* fast_hot and from 4.4 to 2.3 mV at tt.
xkp latchclk pp cap_cmim w=3.2u l=3.2u                 $ about 15 fF, near the latch input charge
xkn latchclk pn cap_cmim w=3.2u l=3.2u                 $ same as xkp

* StrongARM latch, resets high while its clock is low
xclk tail latchclk AVSS AVSS sg13_lv_nmos w=4u l=0.13u $ clocked tail
xip xn pp tail AVSS sg13_lv_nmos w=8u l=0.5u ng=2      $ 4 um2, offset divided by the preamp gain
xin xp pn tail AVSS sg13_lv_nmos w=8u l=0.5u ng=2      $ same as xip
xcnp outn outp xn AVSS sg13_lv_nmos w=4u l=0.26u       $ cross-coupled pair, 1 um2 for its offset
xcnn outp outn xp AVSS sg13_lv_nmos w=4u l=0.26u
xcpp outn outp AVDD AVDD sg13_lv_pmos w=4u l=0.26u
xcpn outp outn AVDD AVDD sg13_lv_pmos w=4u l=0.26u
xrsa outn latchclk AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ reset switches
xrsb outp latchclk AVDD AVDD sg13_lv_pmos w=1u l=0.13u
xrsc xn latchclk AVDD AVDD sg13_lv_pmos w=1u l=0.13u
xrsd xp latchclk AVDD AVDD sg13_lv_pmos w=1u l=0.13u

* One inverter on each latch output keeps the load on outp and outn the same
* whatever the SR latch holds. Driving the SR latch directly gave 2 mV of
* hysteresis, because only the side that flips the latch sees its Miller load.
xsetinv outn set AVDD AVSS comparator_inv
xrstinv outp rst AVDD AVSS comparator_inv

* SR latch holds the decision through the reset phase
xsr rst qb q AVDD AVSS comparator_nor
xrr set q qb AVDD AVSS comparator_nor
xbuf q outb AVDD AVSS comparator_inv
xout outb OUT AVDD AVSS comparator_inv

.ends comparator
