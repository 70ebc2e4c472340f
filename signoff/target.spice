* Target output: the typical corner's zero-TC VREF at 27 C.
* From the tc bench at tt and 3.3 V, run once with the target at 1.0435 V (trims to code 0)
* and once at 1.0492 V (code 1): signoff sim signoff/ninvref.toml tc --corner tt --at vdd=3.3.
* The tap whose ends at -40 and 125 C are equal lies 0.11 steps below TAP16, and VREF
* there is 1.04291 V at 27 C.
.param vref_target=1.0429
