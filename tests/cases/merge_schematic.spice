* drawn rsil devices of the merge test's stage
.subckt stage IN OUT AVDD AVSS
xbar IN da AVSS rsil w=0.5u l=273u
xs1 sa joint AVSS rsil w=0.5u l=100u
xs2 joint OUT AVSS rsil w=0.5u l=100u
.ends stage
