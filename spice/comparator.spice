* cahpga comparator: complementary-input preamp, StrongARM latch, SR latch

.subckt comparator_nor a b y DVDD DVSS
xpa mid a DVDD DVDD sg13_lv_pmos w=2u l=0.13u          $ two in series, twice the inverter
xpb y b mid DVDD sg13_lv_pmos w=2u l=0.13u
xna y a DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u          $ logic size
xnb y b DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u          $ logic size
.ends comparator_nor

.subckt comparator_inv a y DVDD DVSS
xp y a DVDD DVDD sg13_lv_pmos w=1u l=0.13u             $ logic size
xn y a DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u           $ logic size
.ends comparator_inv

.subckt comparator AVDD AVSS INP INN CLK EN OUT VBN VBP

* preamp, NMOS pair
xtn tailn VBN AVSS AVSS sg13_lv_nmos w=8u l=1u ng=2    $ two VBN fingers, 20 uA
xnp pn INP tailn AVSS sg13_lv_nmos w=20u l=1u ng=4     $ 20 um2 for 0.9 mV sigma
xnn pp INN tailn AVSS sg13_lv_nmos w=20u l=1u ng=4     $ same as xnp

* preamp, PMOS pair, carries the gain where the NMOS pair runs out of headroom
xtp tailp VBP AVDD AVDD sg13_lv_pmos w=32u l=1u ng=2   $ two VBP fingers, 20 uA
xpp pn INP tailp AVDD sg13_lv_pmos w=40u l=0.5u ng=8   $ wide and short, low vsg for 0.6 V inputs
xpn pp INN tailp AVDD sg13_lv_pmos w=40u l=0.5u ng=8   $ same as xpp

* preamp loads to a divider at mid-supply, which takes the tail mismatch
xlp pp pmid AVSS rsil w=0.5u l=1800u                   $ 25 kohm, gain near 10
xln pn pmid AVSS rsil w=0.5u l=1800u                   $ 25 kohm
xmu AVDD pmid AVSS rsil w=0.5u l=1800u                 $ 25 kohm, holds pmid at AVDD/2
xmd pmid AVSS AVSS rsil w=0.5u l=1800u                 $ 25 kohm

* StrongARM latch, resets high while CLK is low
xclk tail CLK AVSS AVSS sg13_lv_nmos w=4u l=0.13u      $ clocked tail
xip xn pp tail AVSS sg13_lv_nmos w=8u l=0.5u ng=2      $ 4 um2, offset divided by the preamp gain
xin xp pn tail AVSS sg13_lv_nmos w=8u l=0.5u ng=2      $ same as xip
xcnp outn outp xn AVSS sg13_lv_nmos w=2u l=0.13u       $ cross-coupled pair
xcnn outp outn xp AVSS sg13_lv_nmos w=2u l=0.13u
xcpp outn outp AVDD AVDD sg13_lv_pmos w=2u l=0.13u
xcpn outp outn AVDD AVDD sg13_lv_pmos w=2u l=0.13u
xrsa outn CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u      $ reset switches
xrsb outp CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u
xrsc xn CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u
xrsd xp CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u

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
