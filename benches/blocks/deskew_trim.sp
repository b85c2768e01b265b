ermin_deskew: delay of each phase against its per-phase trim code, deskew code at mid range
* Run: python3 benches/spice.py CORNER benches/blocks/deskew_trim.sp ermin_deskew

.param code=32 trim=16

* clock drivers, as the delay line output
vdd vdd 0 {vdd}
vsource_p source_p 0 pulse(0 {vdd} 40p 20p 20p 105p 250p)
vsource_n source_n 0 pulse({vdd} 0 40p 20p 20p 105p 250p)
Ndriver_p1 ckn source_p vdd vdd pmos_lvt l=20n nfin=2
Ndriver_n1 ckn source_p 0 0 nmos_lvt l=20n nfin=2
Ndriver_p2 ck ckn vdd vdd pmos_lvt l=20n nfin=4
Ndriver_n2 ck ckn 0 0 nmos_lvt l=20n nfin=4
Ndriver_p3 ckbn source_n vdd vdd pmos_lvt l=20n nfin=2
Ndriver_n3 ckbn source_n 0 0 nmos_lvt l=20n nfin=2
Ndriver_p4 ckb ckbn vdd vdd pmos_lvt l=20n nfin=4
Ndriver_n4 ckb ckbn 0 0 nmos_lvt l=20n nfin=4

* codes through the logic output resistance
vcode5 code5_source 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rcode5 code5_source code5 200
vcode4 code4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rcode4 code4_source code4 200
vcode3 code3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode3 code3_source code3 200
vcode2 code2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rcode2 code2_source code2 200
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rcode1 code1_source code1 200
vcode0 code0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rcode0 code0_source code0 200

* both trims at the same code, each moving its own phase
vtrimck4 trimck4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
rtrimck4 trimck4_source trimck4 200
vtrimck3 trimck3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
rtrimck3 trimck3_source trimck3 200
vtrimck2 trimck2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
rtrimck2 trimck2_source trimck2 200
vtrimck1 trimck1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
rtrimck1 trimck1_source trimck1 200
vtrimck0 trimck0_source 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
rtrimck0 trimck0_source trimck0 200
vtrimckb4 trimckb4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
rtrimckb4 trimckb4_source trimckb4 200
vtrimckb3 trimckb3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
rtrimckb3 trimckb3_source trimckb3 200
vtrimckb2 trimckb2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
rtrimckb2 trimckb2_source trimckb2 200
vtrimckb1 trimckb1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
rtrimckb1 trimckb1_source trimckb1 200
vtrimckb0 trimckb0_source 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
rtrimckb0 trimckb0_source trimckb0 200

xskew ck ckb code5 code4 code3 code2 code1 code0 trimck4 trimck3 trimck2 trimck1 trimck0 trimckb4 trimckb3 trimckb2 trimckb1 trimckb0 cko ckob vdd 0 ermin_deskew

* loads: the clock input inverters of a sampler and a deserialiser on each output
Nload_p_cko_sampler cko_sampler cko vdd vdd pmos_lvt l=20n nfin=4
Nload_n_cko_sampler cko_sampler cko 0 0 nmos_lvt l=20n nfin=3
Cload_cko_sampler cko_sampler 0 2f
Nload_p_cko_deser cko_deser cko vdd vdd pmos_lvt l=20n nfin=4
Nload_n_cko_deser cko_deser cko 0 0 nmos_lvt l=20n nfin=3
Cload_cko_deser cko_deser 0 2f
Cwire_cko cko 0 0.3f
Nload_p_ckob_sampler ckob_sampler ckob vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckob_sampler ckob_sampler ckob 0 0 nmos_lvt l=20n nfin=3
Cload_ckob_sampler ckob_sampler 0 2f
Nload_p_ckob_deser ckob_deser ckob vdd vdd pmos_lvt l=20n nfin=4
Nload_n_ckob_deser ckob_deser ckob 0 0 nmos_lvt l=20n nfin=3
Cload_ckob_deser ckob_deser 0 2f
Cwire_ckob ckob 0 0.3f

* Add 1 GOhm from every node to ground, as in the delay line bench, where the transient operating
* point of some looped runs failed at ff_cold without it.
.option method=gear rshunt=1e9
.tran 1p 1.6n 0 1.5p

.control
* Every trim code in turn. Delays are taken on the fourth rising edge, after the chain has settled.
let delays = vector(32)
let delaysb = vector(32)
let k = 0
while k < 32
  alterparam trim = $&k
  reset
  run
  let half = v(vdd)[1]/2
  meas tran rise trig v(ck) val=$&half rise=4 targ v(cko) val=$&half rise=4
  meas tran riseb trig v(ckb) val=$&half rise=4 targ v(ckob) val=$&half rise=4
  let delays[k] = rise*1e12
  let delaysb[k] = riseb*1e12
  let rise_ps = rise*1e12
  let riseb_ps = riseb*1e12
  echo "trim_delay_$&k = $&rise_ps"
  echo "trimb_delay_$&k = $&riseb_ps"
  let k = k + 1
end
let steps = delays[1,31] - delays[0,30]
let stepsb = delaysb[1,31] - delaysb[0,30]
let trim_min_step = vecmin(steps)
let trim_max_step = vecmax(steps)
let trimb_min_step = vecmin(stepsb)
let trimb_max_step = vecmax(stepsb)
let trim_down = delays[16] - delays[0]
let trim_up = delays[31] - delays[16]
let trimb_down = delaysb[16] - delaysb[0]
let trimb_up = delaysb[31] - delaysb[16]
echo "trim_min_step_ps = $&trim_min_step"
echo "trim_max_step_ps = $&trim_max_step"
echo "trimb_min_step_ps = $&trimb_min_step"
echo "trimb_max_step_ps = $&trimb_max_step"
echo "trim_below_mid_ps = $&trim_down"
echo "trim_above_mid_ps = $&trim_up"
echo "trimb_below_mid_ps = $&trimb_down"
echo "trimb_above_mid_ps = $&trimb_up"
.endc
.end
