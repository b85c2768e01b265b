ermin_deskew for the model: delay against code and the per-phase trim steps
* Run: python3 benches/spice.py CORNER benches/blocks/model_deskew.sp ermin_deskew
* Driven like the delay line outputs and loaded like ckd and ckdb in the lane.

.param code=32 trim=16 trimb=16 period={2/bitrate}

.subckt line_output a y vdd vss
Nstage_p mid a vdd vdd pmos_lvt l=20n nfin=2
Nstage_n mid a vss vss nmos_lvt l=20n nfin=2
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=4
Nout_n y mid vss vss nmos_lvt l=20n nfin=4
Cw_mid mid vss {0.15f*wire_scale}
.ends

* clock input inverter of a sampler, a DESER or the divider
.subckt clock_input a vdd vss
Nin_p y a vdd vdd pmos_lvt l=20n nfin=4
Nin_n y a vss vss nmos_lvt l=20n nfin=3
Cy y vss 2f
.ends

vdd vdd 0 {vdd}
vsource_p source_p 0 pulse({vdd} 0 40p 15p 15p {period/2-15p} {period})
vsource_n source_n 0 pulse(0 {vdd} 40p 15p 15p {period/2-15p} {period})
xdrive_p source_p ck vdd 0 line_output
xdrive_n source_n ckb vdd 0 line_output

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
vtrim4 trim4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
rtrim4 trim4_source trim4 200
vtrim3 trim3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
rtrim3 trim3_source trim3 200
vtrim2 trim2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
rtrim2 trim2_source trim2 200
vtrim1 trim1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
rtrim1 trim1_source trim1 200
vtrim0 trim0_source 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
rtrim0 trim0_source trim0 200
vtrimb4 trimb4_source 0 {vdd*(floor(trimb/16) - 2*floor(trimb/32))}
rtrimb4 trimb4_source trimb4 200
vtrimb3 trimb3_source 0 {vdd*(floor(trimb/8) - 2*floor(trimb/16))}
rtrimb3 trimb3_source trimb3 200
vtrimb2 trimb2_source 0 {vdd*(floor(trimb/4) - 2*floor(trimb/8))}
rtrimb2 trimb2_source trimb2 200
vtrimb1 trimb1_source 0 {vdd*(floor(trimb/2) - 2*floor(trimb/4))}
rtrimb1 trimb1_source trimb1 200
vtrimb0 trimb0_source 0 {vdd*(floor(trimb/1) - 2*floor(trimb/2))}
rtrimb0 trimb0_source trimb0 200

xskew ck ckb code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 cko ckob vdd 0 ermin_deskew
xsampler cko vdd 0 clock_input
xdeser cko vdd 0 clock_input
xdivider cko vdd 0 clock_input
xsamplerb ckob vdd 0 clock_input
xdeserb ckob vdd 0 clock_input
xdummyb ckob vdd 0 clock_input
cw_ck ck 0 {0.15f*wire_scale}
cw_ckb ckb 0 {0.15f*wire_scale}
cw_cko cko 0 {0.15f*wire_scale}
cw_ckob ckob 0 {0.15f*wire_scale}

* Add 1 GOhm from every node to ground, as in the deskew bench, where the transient operating
* point of some looped runs failed at ff_cold without it.
.option method=gear rshunt=1e9
.tran 1p 1.1n 0 1.5p

.control
* Each run sets the code and both trims. Delays are taken on the third rising edge and named by
* 100 times the code plus the trim of their own phase. The last two runs take both ends of each trim.
compose codes values 0 16 32 48 63 32 32
compose trims values 16 16 16 16 16 31 0
compose trimbs values 16 16 16 16 16 0 31
let runs = length(codes)
let k = 0
while k < runs
  let c = codes[k]
  let t = trims[k]
  let tb = trimbs[k]
  alterparam code = $&c
  alterparam trim = $&t
  alterparam trimb = $&tb
  reset
  run
  let half = v(vdd)[1]/2
  meas tran rise trig v(ck) val=$&half rise=3 targ v(cko) val=$&half rise=3
  meas tran riseb trig v(ckb) val=$&half rise=3 targ v(ckob) val=$&half rise=3
  let rise_ps = rise*1e12
  let riseb_ps = riseb*1e12
  let key = 100*c + t
  let keyb = 100*c + tb
  echo "deskew_ps_$&key = $&rise_ps"
  echo "deskewb_ps_$&keyb = $&riseb_ps"
  let k = k + 1
end
.endc
.end
