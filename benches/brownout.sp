* brownout: VREF's peak when VDD dips and returns, codes -16 and +15
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

* start-up, then the dip; its level and return time are set by alter in the control block
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 40u {vdd} 40.1u 0.8 80u 0.8 80.1u {vdd})
vddd vddd 0 {vddd}
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p
bsupply row_supply 0 v={vdd}
blevel row_level 0 v={vddd}

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the edges
option trtol=1
let supply = 0
let level = 0
let worst = -1e9
let worst_vce = -1
let worst_recover = 0
let recover_us = 0
let inside = 0
let settled = 0
let peak = 0
let peak_pct = 0
let final_pct = 0
let final = 0
let code = 0
let bit = 0
let word = 0
let value = 0
let dip = 0
let back = 0
let case = 0
let rise = 0
let vref_dc = 0
let settled_dev = 0
let worst_settled_dev = 0
op
let supply = v(row_supply)
let level = v(row_level)
destroy all

* codes at both ends of the range, dips to 0.8 and 1.5 V, returns in 100 ns and 1 us.
* Each run starts discharged, because a fresh operating point can land on the
* zero-current state, and VREF has settled before the dip.
foreach code -16 15
  let word = $code + 32 * ($code lt 0)
  let bit = 0
  while bit < 5
    let value = level * (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1)))
    alter vtrim$&bit dc = $&value
    let bit = bit + 1
  end
  * the conducting state at this code, which the settled value of each run must meet
  op
  let vref_dc = v(vref)
  destroy all
  if vref_dc < 0.9 or vref_dc > 1.2
    echo "brownout: the DC solution at code $code is not conducting (VREF $&vref_dc V)"
    quit 1
  end
  foreach dip 0.8 1.5
    foreach back 100n 1u
      let rise = 80e-6 + $back
      alter @vdd[pwl] = [ 0 0 10u $&supply 40u $&supply 40.1u $dip 80u $dip $&rise $&supply ]
      save v(vdd) v(vref) v(xdut.vg) v(xdut.va) v(xdut.vb) v(xdut.vtop) v(xdut.xcore.nq2) v(xdut.xcore.nq3)
      let settled = -1
      let peak = -1
      let final = -1
      let vce = -1
      let vce_q2 = -1
      let vce_q3 = -1
      tran 20n 130u 0 50n uic
      meas tran settled avg v(vref) from=35u to=40u
      meas tran peak max v(vref) from=40u to=130u
      meas tran final avg v(vref) from=128u to=130u
      * every npn13G2 is diode-connected (VCB = 0), so its VCE is its collector node
      meas tran vce max v(xdut.va)
      meas tran vce_q2 max v(xdut.xcore.nq2)
      meas tran vce_q3 max v(xdut.xcore.nq3)
      * back within 1 % after the return; the start-up's own entry into the band is
      * a crossing too, so the measure always finds one
      let error = abs(v(vref) / settled - 1)
      let inside = -1
      meas tran inside when error=0.01 cross=last
      if settled < 0.5 or peak < 0 or final < 0 or vce < 0 or vce_q2 < 0 or vce_q3 < 0 or inside < 0
        echo "brownout: a measure failed (code $code, dip $dip V, return $back)"
        quit 1
      end
      let peak_pct = 100 * (peak / settled - 1)
      let recover_us = (inside - rise) * 1e6
      if recover_us < 0
        let recover_us = 0
      end
      let final_pct = 100 * abs(final / settled - 1)
      let settled_dev = 100 * abs(settled / vref_dc - 1)
      if settled_dev > worst_settled_dev
        let worst_settled_dev = settled_dev
      end
      let case = case + 1
      echo "peak_pct_$&case = $&peak_pct"
      echo "brownout case $&case: code $code, dip $dip V, return $back, peak $&peak V, settled $&settled V (DC $&vref_dc V), end $&final V, back within 1 % after $&recover_us us"
      * a reference that stays down after the dip gives a small peak, so it fails here
      if final_pct > 1
        echo "brownout: VREF ends $&final_pct % away from its settled value (code $code, dip $dip V, return $back)"
        quit 1
      end
      if peak_pct > worst
        let worst = peak_pct
      end
      if recover_us > worst_recover
        let worst_recover = recover_us
      end
      if vce > worst_vce
        let worst_vce = vce
      end
      if vce_q2 > worst_vce
        let worst_vce = vce_q2
      end
      if vce_q3 > worst_vce
        let worst_vce = vce_q3
      end
      destroy all
    end
  end
end
echo "peak_pct = $&worst"
echo "max_vce_v = $&worst_vce"
echo "recover_us = $&worst_recover"
echo "settled_dev_pct = $&worst_settled_dev"
.endc
.end
