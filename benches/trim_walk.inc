* TRIM pins through 1 kOhm, counting up in binary from code 0 one code a slot after
* a settling time, so the codes run 0 to 15, then -16 to -1. The DC values hold code 0
* until a deck alters them.
.param slot=10u settle=30u
vtrim0 tdrv0 0 dc 0 pulse(0 {vddd} {settle+slot} 1n 1n {slot-1n} {2*slot})
vtrim1 tdrv1 0 dc 0 pulse(0 {vddd} {settle+2*slot} 1n 1n {2*slot-1n} {4*slot})
vtrim2 tdrv2 0 dc 0 pulse(0 {vddd} {settle+4*slot} 1n 1n {4*slot-1n} {8*slot})
vtrim3 tdrv3 0 dc 0 pulse(0 {vddd} {settle+8*slot} 1n 1n {8*slot-1n} {16*slot})
vtrim4 tdrv4 0 dc 0 pulse(0 {vddd} {settle+16*slot} 1n 1n {16*slot-1n} {32*slot})
rtrim0 tdrv0 trim0 1k
rtrim1 tdrv1 trim1 1k
rtrim2 tdrv2 trim2 1k
rtrim3 tdrv3 trim3 1k
rtrim4 tdrv4 trim4 1k
bslot slot 0 v={slot}
bsettle settle 0 v={settle}
