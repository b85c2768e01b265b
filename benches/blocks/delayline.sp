ermin_delayline: delay of both taps at the coarse and fine carries
* Run: python3 benches/spice.py CORNER benches/blocks/delayline.sp ermin_delayline
* Every carry of every bit, the data tap's half step included, is in delayline_carries.py.

.param ecode=0 dcode=0

* clock drivers
vdd vdd 0 {vdd}
vsource_p source_p 0 pulse(0 {vdd} 40p 20p 20p 105p 250p)
vsource_n source_n 0 pulse({vdd} 0 40p 20p 20p 105p 250p)
Ndriver_p1 ckn source_p vdd vdd pmos_lvt l=20n nfin=4
Ndriver_n1 ckn source_p 0 0 nmos_lvt l=20n nfin=4
Ndriver_p2 ck ckn vdd vdd pmos_lvt l=20n nfin=4
Ndriver_n2 ck ckn 0 0 nmos_lvt l=20n nfin=4
Ndriver_p3 ckbn source_n vdd vdd pmos_lvt l=20n nfin=4
Ndriver_n3 ckbn source_n 0 0 nmos_lvt l=20n nfin=4
Ndriver_p4 ckb ckbn vdd vdd pmos_lvt l=20n nfin=4
Ndriver_n4 ckb ckbn 0 0 nmos_lvt l=20n nfin=4

* codes
vcoded9 coded9_source 0 {vdd*(floor(dcode/512) - 2*floor(dcode/1024))}
vcoded8 coded8_source 0 {vdd*(floor(dcode/256) - 2*floor(dcode/512))}
vcoded7 coded7_source 0 {vdd*(floor(dcode/128) - 2*floor(dcode/256))}
vcoded6 coded6_source 0 {vdd*(floor(dcode/64) - 2*floor(dcode/128))}
vcoded5 coded5_source 0 {vdd*(floor(dcode/32) - 2*floor(dcode/64))}
vcoded4 coded4_source 0 {vdd*(floor(dcode/16) - 2*floor(dcode/32))}
vcoded3 coded3_source 0 {vdd*(floor(dcode/8) - 2*floor(dcode/16))}
vcoded2 coded2_source 0 {vdd*(floor(dcode/4) - 2*floor(dcode/8))}
vcoded1 coded1_source 0 {vdd*(floor(dcode/2) - 2*floor(dcode/4))}
vcoded0 coded0_source 0 {vdd*(floor(dcode/1) - 2*floor(dcode/2))}
vcodee8 codee8_source 0 {vdd*(floor(ecode/256) - 2*floor(ecode/512))}
vcodee7 codee7_source 0 {vdd*(floor(ecode/128) - 2*floor(ecode/256))}
vcodee6 codee6_source 0 {vdd*(floor(ecode/64) - 2*floor(ecode/128))}
vcodee5 codee5_source 0 {vdd*(floor(ecode/32) - 2*floor(ecode/64))}
vcodee4 codee4_source 0 {vdd*(floor(ecode/16) - 2*floor(ecode/32))}
vcodee3 codee3_source 0 {vdd*(floor(ecode/8) - 2*floor(ecode/16))}
vcodee2 codee2_source 0 {vdd*(floor(ecode/4) - 2*floor(ecode/8))}
vcodee1 codee1_source 0 {vdd*(floor(ecode/2) - 2*floor(ecode/4))}
vcodee0 codee0_source 0 {vdd*(floor(ecode/1) - 2*floor(ecode/2))}

* logic output resistance
rcoded9 coded9_source coded9 200
rcoded8 coded8_source coded8 200
rcoded7 coded7_source coded7 200
rcoded6 coded6_source coded6 200
rcoded5 coded5_source coded5 200
rcoded4 coded4_source coded4 200
rcoded3 coded3_source coded3 200
rcoded2 coded2_source coded2 200
rcoded1 coded1_source coded1 200
rcoded0 coded0_source coded0 200
rcodee8 codee8_source codee8 200
rcodee7 codee7_source codee7 200
rcodee6 codee6_source codee6 200
rcodee5 codee5_source codee5 200
rcodee4 codee4_source codee4 200
rcodee3 codee3_source codee3 200
rcodee2 codee2_source codee2 200
rcodee1 codee1_source codee1 200
rcodee0 codee0_source codee0 200

xline ck ckb coded9 coded8 coded7 coded6 coded5 coded4 coded3 coded2 coded1 coded0 codee8 codee7 codee6 codee5 codee4 codee3 codee2 codee1 codee0 ckd ckdb cke ckeb vdd 0 ermin_delayline

* deskew input stages as loads
Nload_p_ckd load_ckd ckd vdd vdd pmos_lvt l=20n nfin=2
Nload_n_ckd load_ckd ckd 0 0 nmos_lvt l=20n nfin=2
Cload_ckd load_ckd 0 0.5f
Nload_p_ckdb load_ckdb ckdb vdd vdd pmos_lvt l=20n nfin=2
Nload_n_ckdb load_ckdb ckdb 0 0 nmos_lvt l=20n nfin=2
Cload_ckdb load_ckdb 0 0.5f
Nload_p_cke load_cke cke vdd vdd pmos_lvt l=20n nfin=2
Nload_n_cke load_cke cke 0 0 nmos_lvt l=20n nfin=2
Cload_cke load_cke 0 0.5f
Nload_p_ckeb load_ckeb ckeb vdd vdd pmos_lvt l=20n nfin=2
Nload_n_ckeb load_ckeb ckeb 0 0 nmos_lvt l=20n nfin=2
Cload_ckeb load_ckeb 0 0.5f

* Add 1 GOhm from every node to ground, because without it the transient operating point of some
* runs in this loop fails at ff_cold. It moves no delay by more than 0.01 ps.
.option method=gear rshunt=1e9
.tran 1p 2.5n 0 1.5p

.control
* Each run sets an edge code and a data code. The data code is twice the edge code (equal delay) or one more
* (half a step later). Delays are taken on the fifth rising edge, after the chain has settled.
compose edges values 0 1 1 2 31 32 63 64 127 128 255 256 511 511
compose datas values 0 2 3 4 62 64 126 128 254 256 510 512 1022 1023
let k = 0
while k < length(edges)
  let e = edges[k]
  let d = datas[k]
  alterparam ecode = $&e
  alterparam dcode = $&d
  reset
  run
  let half = v(vdd)[1]/2
  meas tran edge_rise trig v(ck) val=$&half rise=5 targ v(cke) val=$&half rise=5
  meas tran edgeb_rise trig v(ckb) val=$&half rise=5 targ v(ckeb) val=$&half rise=5
  meas tran data_rise trig v(ck) val=$&half rise=5 targ v(ckd) val=$&half rise=5
  meas tran datab_rise trig v(ckb) val=$&half rise=5 targ v(ckdb) val=$&half rise=5
  let edge_ps = edge_rise*1e12
  let edgeb_ps = edgeb_rise*1e12
  let data_ps = data_rise*1e12
  let datab_ps = datab_rise*1e12
  echo "edge_delay_$&e = $&edge_ps"
  echo "edgeb_delay_$&e = $&edgeb_ps"
  echo "data_delay_$&d = $&data_ps"
  echo "datab_delay_$&d = $&datab_ps"
  let k = k + 1
end
.endc
.end
