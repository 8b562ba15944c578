solved point test: a divider whose lower resistor is stepped by a parameter

.param lower=10k
vsupply top 0 dc 1.2
rtop top mid 10k
rbottom mid 0 {lower}

.control
foreach value 10k 30k
  alterparam lower = $value
  reset
  op
  let level = v(mid)
  echo "mid at $value: $&level V"
end
.endc
.end
