ermin clock path: CLKRX, CLKGATE, DELAY LINE and both DESKEW cells from a 4 GHz differential source
* Run: python3 benches/spice.py CORNER benches/blocks/clkpath.sp ermin_clkrx ermin_clkgate ermin_delayline ermin_deskew

.param amplitude=0.03 common=0.25 ecode=0 dcode=0 skew=0

* supplies, one a block
vdd vdd 0 {vdd}
vdd_rx vdd_rx 0 {vdd}
vdd_gate vdd_gate 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_skew vdd_skew 0 {vdd}

* clock CTLE output, a near-sine through 50 ohm
vclock_p clock_p 0 sin({common} {amplitude} 4g 0 0 0)
vclock_n clock_n 0 sin({common} {-amplitude} 4g 0 0 0)
rclock_p clock_p inp 50
rclock_n clock_n inn 50
cclock_p inp 0 2f
cclock_n inn 0 2f

* bias and enables
* the bias block sinks 50 uA from ib while it is enabled
iref ib 0 pwl(0 0 0.1n 0 0.12n {50u/rscale} 6n {50u/rscale} 6.02n 0)
vrx_en rx_en 0 pwl(0 0 0.1n 0 0.12n {vdd} 6n {vdd} 6.02n 0)
vgate_en gate_en 0 pwl(0 0 3.013n 0 3.033n {vdd} 5.517n {vdd} 5.537n 0)

* codes through the logic output resistance
vcoded9 coded9_source 0 {vdd*(floor(dcode/512) - 2*floor(dcode/1024))}
rcoded9 coded9_source coded9 200
vcoded8 coded8_source 0 {vdd*(floor(dcode/256) - 2*floor(dcode/512))}
rcoded8 coded8_source coded8 200
vcoded7 coded7_source 0 {vdd*(floor(dcode/128) - 2*floor(dcode/256))}
rcoded7 coded7_source coded7 200
vcoded6 coded6_source 0 {vdd*(floor(dcode/64) - 2*floor(dcode/128))}
rcoded6 coded6_source coded6 200
vcoded5 coded5_source 0 {vdd*(floor(dcode/32) - 2*floor(dcode/64))}
rcoded5 coded5_source coded5 200
vcoded4 coded4_source 0 {vdd*(floor(dcode/16) - 2*floor(dcode/32))}
rcoded4 coded4_source coded4 200
vcoded3 coded3_source 0 {vdd*(floor(dcode/8) - 2*floor(dcode/16))}
rcoded3 coded3_source coded3 200
vcoded2 coded2_source 0 {vdd*(floor(dcode/4) - 2*floor(dcode/8))}
rcoded2 coded2_source coded2 200
vcoded1 coded1_source 0 {vdd*(floor(dcode/2) - 2*floor(dcode/4))}
rcoded1 coded1_source coded1 200
vcoded0 coded0_source 0 {vdd*(floor(dcode/1) - 2*floor(dcode/2))}
rcoded0 coded0_source coded0 200
vcodee8 codee8_source 0 {vdd*(floor(ecode/256) - 2*floor(ecode/512))}
rcodee8 codee8_source codee8 200
vcodee7 codee7_source 0 {vdd*(floor(ecode/128) - 2*floor(ecode/256))}
rcodee7 codee7_source codee7 200
vcodee6 codee6_source 0 {vdd*(floor(ecode/64) - 2*floor(ecode/128))}
rcodee6 codee6_source codee6 200
vcodee5 codee5_source 0 {vdd*(floor(ecode/32) - 2*floor(ecode/64))}
rcodee5 codee5_source codee5 200
vcodee4 codee4_source 0 {vdd*(floor(ecode/16) - 2*floor(ecode/32))}
rcodee4 codee4_source codee4 200
vcodee3 codee3_source 0 {vdd*(floor(ecode/8) - 2*floor(ecode/16))}
rcodee3 codee3_source codee3 200
vcodee2 codee2_source 0 {vdd*(floor(ecode/4) - 2*floor(ecode/8))}
rcodee2 codee2_source codee2 200
vcodee1 codee1_source 0 {vdd*(floor(ecode/2) - 2*floor(ecode/4))}
rcodee1 codee1_source codee1 200
vcodee0 codee0_source 0 {vdd*(floor(ecode/1) - 2*floor(ecode/2))}
rcodee0 codee0_source codee0 200
vskew5 skew5_source 0 {vdd*(floor(skew/32) - 2*floor(skew/64))}
rskew5 skew5_source skew5 200
vskew4 skew4_source 0 {vdd*(floor(skew/16) - 2*floor(skew/32))}
rskew4 skew4_source skew4 200
vskew3 skew3_source 0 {vdd*(floor(skew/8) - 2*floor(skew/16))}
rskew3 skew3_source skew3 200
vskew2 skew2_source 0 {vdd*(floor(skew/4) - 2*floor(skew/8))}
rskew2 skew2_source skew2 200
vskew1 skew1_source 0 {vdd*(floor(skew/2) - 2*floor(skew/4))}
rskew1 skew1_source skew1 200
vskew0 skew0_source 0 {vdd*(floor(skew/1) - 2*floor(skew/2))}
rskew0 skew0_source skew0 200

* clock path
xrx inp inn ib rx_en ck ckb vdd_rx 0 ermin_clkrx
xgate ck ckb gate_en gck gckb vdd_gate 0 ermin_clkgate
xline gck gckb coded9 coded8 coded7 coded6 coded5 coded4 coded3 coded2 coded1 coded0 codee8 codee7 codee6 codee5 codee4 codee3 codee2 codee1 codee0 ckd0 ckdb0 cke0 ckeb0 vdd_line 0 ermin_delayline
xskewd ckd0 ckdb0 skew5 skew4 skew3 skew2 skew1 skew0 vdd_skew 0 0 0 0 vdd_skew 0 0 0 0 ckd ckdb vdd_skew 0 ermin_deskew
xskewe cke0 ckeb0 skew5 skew4 skew3 skew2 skew1 skew0 vdd_skew 0 0 0 0 vdd_skew 0 0 0 0 cke ckeb vdd_skew 0 ermin_deskew

* a second gate whose enable toggles every 517 ps from 0.6 ns, so its edges fall at many clock phases
vsweep_en sweep_en 0 pwl(0 0 0.6000n 0 0.6200n {vdd} 1.1170n {vdd} 1.1370n 0 1.6340n 0 1.6540n {vdd} 2.1510n {vdd} 2.1710n 0 2.6680n 0 2.6880n {vdd} 3.1850n {vdd} 3.2050n 0 3.7020n 0 3.7220n {vdd} 4.2190n {vdd} 4.2390n 0 4.7360n 0 4.7560n {vdd} 5.2530n {vdd} 5.2730n 0)
xgate_sweep ck ckb sweep_en sweep_gck sweep_gckb vdd 0 ermin_clkgate
Csweep_gck sweep_gck 0 1f
Csweep_gckb sweep_gckb 0 1f

* loads: clock input inverters of a sampler and a deserialiser on each deskew output, and of the divider on ckd
Nload_p_ckd_sampler ckd_sampler ckd vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckd_sampler ckd_sampler ckd 0 0 nmos_lvt l=20n nfin=3
Cload_ckd_sampler ckd_sampler 0 2f
Nload_p_ckd_deser ckd_deser ckd vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckd_deser ckd_deser ckd 0 0 nmos_lvt l=20n nfin=3
Cload_ckd_deser ckd_deser 0 2f
Nload_p_ckd_divider ckd_divider ckd vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckd_divider ckd_divider ckd 0 0 nmos_lvt l=20n nfin=3
Cload_ckd_divider ckd_divider 0 2f
Nload_p_ckdb_sampler ckdb_sampler ckdb vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckdb_sampler ckdb_sampler ckdb 0 0 nmos_lvt l=20n nfin=3
Cload_ckdb_sampler ckdb_sampler 0 2f
Nload_p_ckdb_deser ckdb_deser ckdb vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckdb_deser ckdb_deser ckdb 0 0 nmos_lvt l=20n nfin=3
Cload_ckdb_deser ckdb_deser 0 2f
Nload_p_cke_sampler cke_sampler cke vdd vdd pmos_lvt l=20n nfin=4
Nload_n_cke_sampler cke_sampler cke 0 0 nmos_lvt l=20n nfin=3
Cload_cke_sampler cke_sampler 0 2f
Nload_p_cke_deser cke_deser cke vdd vdd pmos_lvt l=20n nfin=4
Nload_n_cke_deser cke_deser cke 0 0 nmos_lvt l=20n nfin=3
Cload_cke_deser cke_deser 0 2f
Nload_p_ckeb_sampler ckeb_sampler ckeb vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckeb_sampler ckeb_sampler ckeb 0 0 nmos_lvt l=20n nfin=3
Cload_ckeb_sampler ckeb_sampler 0 2f
Nload_p_ckeb_deser ckeb_deser ckeb vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckeb_deser ckeb_deser ckeb 0 0 nmos_lvt l=20n nfin=3
Cload_ckeb_deser ckeb_deser 0 2f
Cwire_ck ck 0 {0.15f*wire_scale}
Cwire_ckb ckb 0 {0.15f*wire_scale}
Cwire_gck gck 0 {0.15f*wire_scale}
Cwire_gckb gckb 0 {0.15f*wire_scale}
Cwire_ckd0 ckd0 0 {0.15f*wire_scale}
Cwire_ckdb0 ckdb0 0 {0.15f*wire_scale}
Cwire_cke0 cke0 0 {0.15f*wire_scale}
Cwire_ckeb0 ckeb0 0 {0.15f*wire_scale}
Cwire_ckd ckd 0 {0.15f*wire_scale}
Cwire_ckdb ckdb 0 {0.15f*wire_scale}
Cwire_cke cke 0 {0.15f*wire_scale}
Cwire_ckeb ckeb 0 {0.15f*wire_scale}
Bdifference difference 0 V = v(ck) - v(ckb)

.option method=gear
.tran 1p 6.5n 0 1.5p

.control
compose edges values 0 511
compose datas values 0 1023
compose skews values 0 63
compose amplitudes values 0.03 0.03 0.1
compose commons values 0.2 0.3 0.25
let j = 0
let k = 0

* STOP leakage from the operating point, where every enable is low.
op
let stop_supply = v(vdd)
let stop_power_nw = -(i(vdd_rx) + i(vdd_gate) + i(vdd_line) + i(vdd_skew))*stop_supply*1e9
let rx_stop_nw = -i(vdd_rx)*stop_supply*1e9
let line_stop_nw = -(i(vdd_gate) + i(vdd_line) + i(vdd_skew))*stop_supply*1e9
echo "stop_power_nw = $&stop_power_nw"
echo "stop_rx_nw = $&rx_stop_nw"
echo "stop_gate_line_skew_nw = $&line_stop_nw"

* Codes at zero, then at full scale. CLKRX is enabled at 0.1 ns and its AC-coupled slicers settle
* within about 2 ns. The gate opens at 3.013 ns and closes at 5.517 ns, and CLKRX is disabled at 6 ns.
while k < 2
  let e = edges[k]
  let d = datas[k]
  let s = skews[k]
  alterparam ecode = $&e
  alterparam dcode = $&d
  alterparam skew = $&s
  reset
  tran 1p 6.5n 0 1.5p
  let supply = v(vdd)[1]
  let half = supply/2

  if k = 0
    meas tran cross_rise when v(difference)=0 rise=1 td=2.5n
    meas tran cross_fall when v(difference)=0 fall=1 td=$&cross_rise
    meas tran cross_next when v(difference)=0 rise=1 td=$&cross_fall
    meas tran ck_rise when v(ck)=$&half rise=1 td=2.5n
    meas tran ckb_rise when v(ckb)=$&half rise=1 td=$&ck_rise
    let rx_duty_error_ps = ((cross_fall - cross_rise) - (cross_next - cross_fall))/2*1e12
    let rx_spacing_error_ps = (ckb_rise - ck_rise - 125e-12)*1e12
    echo "rx_duty_error_ps = $&rx_duty_error_ps"
    echo "rx_spacing_error_ps = $&rx_spacing_error_ps"
    meas tran gck_before max v(gck) from=0 to=3.1n
    meas tran gckb_before max v(gckb) from=0 to=3.1n
    meas tran gck_first when v(gck)=$&half rise=1
    meas tran gckb_first when v(gckb)=$&half rise=1
    meas tran gck_last when v(gck)=$&half rise=last
    meas tran gckb_last when v(gckb)=$&half rise=last
    meas tran gck_first_width trig v(gck) val=$&half rise=1 targ v(gck) val=$&half fall=1
    meas tran gckb_first_width trig v(gckb) val=$&half rise=1 targ v(gckb) val=$&half fall=1
    meas tran gck_after max v(gck) from=6.1n to=6.5n
    meas tran gckb_after max v(gckb) from=6.1n to=6.5n
    let gate_pulses = (gck_last - gck_first)/250e-12 + 1
    let gateb_pulses = (gckb_last - gckb_first)/250e-12 + 1
    let gck_lead_ps = (gckb_first - gck_first)*1e12
    let gck_first_width_ps = gck_first_width*1e12
    let gckb_first_width_ps = gckb_first_width*1e12
    echo "gate_pulses = $&gate_pulses"
    echo "gateb_pulses = $&gateb_pulses"
    echo "gck_lead_ps = $&gck_lead_ps"
    echo "gck_first_width_ps = $&gck_first_width_ps"
    echo "gckb_first_width_ps = $&gckb_first_width_ps"
    meas tran rx_current avg i(vdd_rx) from=4.5n to=5.5n
    meas tran gate_current avg i(vdd_gate) from=4.5n to=5.5n
    meas tran line_current avg i(vdd_line) from=4.5n to=5.5n
    meas tran skew_current avg i(vdd_skew) from=4.5n to=5.5n
    let rx_power_uw = -rx_current*supply*1e6
    let gate_power_uw = -gate_current*supply*1e6
    let line_power_uw = -line_current*supply*1e6
    let skew_power_uw = -skew_current*supply*1e6
    echo "rx_power_uw = $&rx_power_uw"
    echo "gate_power_uw = $&gate_power_uw"
    echo "line_power_uw = $&line_power_uw"
    echo "skew_power_uw = $&skew_power_uw"

    * shortest pulse on the sweep gate outputs while its enable toggles, with 0.4 and 0.6 vdd thresholds
    let upper = 0.6*supply
    let lower = 0.4*supply
    let times = time
    let swept = v(sweep_gck)
    let sweptb = v(sweep_gckb)
    let n = length(times)
    let shortest = 1
    let shortestb = 1
    * start as if high, so a pulse already running when the window opens is not counted
    let high = 1
    let highb = 1
    let start = 0
    let startb = 0
    let i = 0
    while i < n
      if times[i] > 2.5e-9
        if times[i] < 6e-9
          if high = 0
            if swept[i] > upper
              let high = 1
              let start = times[i]
            end
          else
            if swept[i] < lower
              let high = 0
              let width = times[i] - start
              if width < shortest
                let shortest = width
              end
            end
          end
          if highb = 0
            if sweptb[i] > upper
              let highb = 1
              let startb = times[i]
            end
          else
            if sweptb[i] < lower
              let highb = 0
              let widthb = times[i] - startb
              if widthb < shortestb
                let shortestb = widthb
              end
            end
          end
        end
      end
      let i = i + 1
    end
    let shortest_ps = shortest*1e12
    let shortestb_ps = shortestb*1e12
    echo "sweep_gck_shortest_ps = $&shortest_ps"
    echo "sweep_gckb_shortest_ps = $&shortestb_ps"
  end

  meas tran ck_open when v(ck)=$&half rise=1 td=4.5n
  let window = ck_open - 1e-12
  meas tran gate_delay trig v(ck) val=$&half rise=1 td=4.5n targ v(gck) val=$&half td=$&window rise=1
  meas tran data_delay trig v(gck) val=$&half rise=6 targ v(ckd) val=$&half rise=6
  meas tran edge_delay trig v(gck) val=$&half rise=6 targ v(cke) val=$&half rise=6
  meas tran data_spacing trig v(ckd) val=$&half rise=6 targ v(ckdb) val=$&half rise=6
  meas tran data_width trig v(ckd) val=$&half rise=6 targ v(ckd) val=$&half fall=6
  meas tran data_first_width trig v(ckd) val=$&half rise=1 targ v(ckd) val=$&half fall=1
  let path_data_ps = (gate_delay + data_delay)*1e12
  let path_edge_ps = (gate_delay + edge_delay)*1e12
  let spacing_error_ps = (data_spacing - 125e-12)*1e12
  meas tran edge_spacing trig v(cke) val=$&half rise=6 targ v(ckeb) val=$&half rise=6
  let edge_spacing_error_ps = (edge_spacing - 125e-12)*1e12
  let width_ps = data_width*1e12
  let first_width_ps = data_first_width*1e12
  echo "ck_to_ckd_ps_$&e = $&path_data_ps"
  echo "ck_to_cke_ps_$&e = $&path_edge_ps"
  echo "ckd_spacing_error_ps_$&e = $&spacing_error_ps"
  echo "cke_spacing_error_ps_$&e = $&edge_spacing_error_ps"
  echo "ckd_width_ps_$&e = $&width_ps"
  echo "ckd_first_width_ps_$&e = $&first_width_ps"
  let k = k + 1
end
* CLKRX at the ends of its input range (60 mV differential at 0.2 V and 0.3 V common mode, then 200 mV)
while j < 3
  let a = amplitudes[j]
  let c = commons[j]
  alterparam amplitude = $&a
  alterparam common = $&c
  alterparam ecode = 0
  alterparam dcode = 0
  alterparam skew = 0
  reset
  tran 1p 3.6n 0 1.5p
  let half = v(vdd)[1]/2
  meas tran cross_rise when v(difference)=0 rise=1 td=3n
  meas tran cross_fall when v(difference)=0 fall=1 td=$&cross_rise
  meas tran cross_next when v(difference)=0 rise=1 td=$&cross_fall
  meas tran ck_rise when v(ck)=$&half rise=1 td=3n
  meas tran ckb_rise when v(ckb)=$&half rise=1 td=$&ck_rise
  let duty_ps = ((cross_fall - cross_rise) - (cross_next - cross_fall))/2*1e12
  let spacing_ps = (ckb_rise - ck_rise - 125e-12)*1e12
  if j = 0
    echo "rx_duty_error_ps_common_200mv = $&duty_ps"
    echo "rx_spacing_error_ps_common_200mv = $&spacing_ps"
  end
  if j = 1
    echo "rx_duty_error_ps_common_300mv = $&duty_ps"
    echo "rx_spacing_error_ps_common_300mv = $&spacing_ps"
  end
  if j = 2
    echo "rx_duty_error_ps_swing_200mv = $&duty_ps"
    echo "rx_spacing_error_ps_swing_200mv = $&spacing_ps"
  end
  let j = j + 1
end
.endc
.end
