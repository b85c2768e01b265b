ermin_deskew: delay against code across the fine range and at the binary carries
* Run: python3 benches/spice.py CORNER benches/blocks/deskew.sp ermin_deskew

.param code=0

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

xskew ck ckb code5 code4 code3 code2 code1 code0 vdd 0 0 0 0 vdd 0 0 0 0 cko ckob vdd 0 ermin_deskew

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
* Delays are taken on the fourth rising edge, after the chain has settled.
compose codes values 0 1 2 15 16 31 32 47 48 62 63
let k = 0
while k < length(codes)
  let c = codes[k]
  alterparam code = $&c
  reset
  run
  let half = v(vdd)[1]/2
  meas tran rise trig v(ck) val=$&half rise=4 targ v(cko) val=$&half rise=4
  meas tran riseb trig v(ckb) val=$&half rise=4 targ v(ckob) val=$&half rise=4
  meas tran width trig v(cko) val=$&half rise=4 targ v(cko) val=$&half fall=4
  let rise_ps = rise*1e12
  let riseb_ps = riseb*1e12
  let width_ps = width*1e12
  echo "deskew_delay_$&c = $&rise_ps"
  echo "deskewb_delay_$&c = $&riseb_ps"
  echo "deskew_width_$&c = $&width_ps"
  let k = k + 1
end
.endc
.end
