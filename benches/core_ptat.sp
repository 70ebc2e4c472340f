core PTAT current: equal currents into VA, VB and VTOP, swept until VA meets VB

* every terminal of the pair at 0 V, so the pair stays off and loads nothing
vtail TAIL 0 0
vouta OUTA 0 0
voutb OUTB 0 0

* one common current in uA, set by vset
vset iset 0 0
bqa 0 VA i = v(iset)*1e-6
bqb 0 VB i = v(iset)*1e-6
bqc 0 VTOP i = v(iset)*1e-6

xcore 0 VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ ninvref_core

.control
set num_threads=1
dc vset 0.5 15 0.01

* VB sits below VA at low current and above it at high current. A failed
* meas leaves the preset -1 in place, which tells us VA never met VB.
let crossing = -1
meas dc crossing when v(VA)=v(VB)
if crossing < 0
  echo "ptat_ua = no_crossing"
  quit 1
end
echo "ptat_ua = $&crossing"
.endc
.end
