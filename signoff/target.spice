* Target output, the typical corner's zero-TC VREF at 27 C
.param vref_target=1.10
