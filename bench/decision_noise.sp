cahpga output noise density at 38 dB seen by the comparator, DAC held at midscale

.param coarse=4 fine=3
.options sparse
.include $ROOT/bench/fixture.spice

.control
op
noise v(voutp, voutn) vinp dec 40 1k 1g
setplot noise1
wrdata decision_noise.dat onoise_spectrum
.endc
.end
