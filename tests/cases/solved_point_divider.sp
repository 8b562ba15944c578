solved point test: a divider with a diode, whose operating point has a known answer

vsupply top 0 dc 1.2
rtop top mid 10k
rbottom mid 0 10k
d1 mid 0 dsmall
.model dsmall d is=1e-20

.control
op
let half = v(mid)
echo "mid_v = $&half"
.endc
.end
