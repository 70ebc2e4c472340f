* model dip: VREF at code 0 through start-up and two VDD dips, to 1.5 V and to 0.8 V, each held 10 us
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 40u {vdd} 40.1u 1.5 50u 1.5 51u {vdd} 90u {vdd} 90.1u 0.8 100u 0.8 101u {vdd})
vddd vddd 0 {vddd}
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the edges
option trtol=1
set wr_singlescale
shell rm -f dip_dc.txt dip.txt

* the conducting state at code 0
op
wrdata dip_dc.txt v(vref)
destroy all

* from every node discharged, as the brownout bench starts
save v(vdd) v(vref)
tran 20n 140u 0 50n uic
wrdata dip.txt v(vdd) v(vref)
.endc
.end
