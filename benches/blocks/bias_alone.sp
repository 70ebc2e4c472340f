* bias_alone: operating point, supply and temperature dependence of IB, and a ramp without the start-up

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vbias_supply vdd vdd_bias 0
xbias vdd_bias 0 pb ninvref_bias

* one PB unit with its drain where the amplifier tail sits
xunit unit_drain pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
vunit unit_drain 0 1.7
cwire_pb pb 0 15f

.csparam tramp={tramp}
.csparam supply={vdd}

.control
set num_threads=1

* conducting state; a PB unit must carry IB
op
let ib_ua = i(vunit) * 1e6
let bias_ua = i(vbias_supply) * 1e6
if ib_ua < 0.5
  echo "bias_alone: DC solution not conducting, IB $&ib_ua uA"
  quit 1
end

* drain-source margin over saturation of the degenerated units and of the mirror side
let margin_mn = @n.xbias.xmn1.nsg13_hv_nmos[vds] - @n.xbias.xmn1.nsg13_hv_nmos[vdss]
let margin_mp = abs(@n.xbias.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xbias.xmp2.nsg13_hv_pmos[vdss])
let headroom_mv = margin_mn * 1e3
if margin_mp < margin_mn
  let headroom_mv = margin_mp * 1e3
end
echo "ib_ua = $&ib_ua"
echo "bias_ua = $&bias_ua"
echo "headroom_mv = $&headroom_mv"

* IB across the supply range at this corner
save i(vunit)
dc vdd 2.3 3.6 0.1
let unit = i(vunit)
let last = length(unit) - 1
let line_pct = (unit[last] / unit[0] - 1) * 100
if unit[0] < 0.5e-6
  echo "bias_alone: not conducting at 2.3 V"
  quit 1
end
echo "line_pct = $&line_pct"

* without the start-up, from every node discharged
let stop = tramp + 50e-6
let step = stop / 2000
tran $&step $&stop 0 $&step uic
let unit_ramp = i(vunit)
let alone_ua = unit_ramp[length(unit_ramp) - 1] * 1e6
echo "alone_ua = $&alone_ua"

* IB at both temperature ends
dc temp -40 125 165
let unit_temp = i(vunit)
let ib_cold_ua = unit_temp[0] * 1e6
let ib_hot_ua = unit_temp[1] * 1e6
echo "ib_cold_ua = $&ib_cold_ua"
echo "ib_hot_ua = $&ib_hot_ua"

.endc
.end
