ermin_delayline for the model: delay of both taps at a handful of codes
* Run: python3 benches/spice.py CORNER benches/blocks/model_line.sp ermin_delayline
* Both taps run at once with their own codes, driven like gck and gckb and loaded by the deskew inputs.

* Keep the clock at 4 GHz or slower, because at 5 GHz and a lowered supply the longest data code
* swallows the low pulse and the line never reaches its third edge.
.param ecode=0 dcode=1023 period={max(2/bitrate, 250p)}

.subckt gate_output a y vdd vss
Nstage_p mid a vdd vdd pmos_lvt l=20n nfin=2
Nstage_n mid a vss vss nmos_lvt l=20n nfin=3
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=4
Nout_n y mid vss vss nmos_lvt l=20n nfin=4
Cw_mid mid vss {0.15f*wire_scale}
.ends

.subckt deskew_input a vdd vss
Nstage_p entry a vdd vdd pmos_lvt l=20n nfin=2
Nstage_n entry a vss vss nmos_lvt l=20n nfin=2
Nslot vdd entry vdd vss nmos_slvt l=20n nfin=48
Nnext_p next entry vdd vdd pmos_lvt l=20n nfin=2
Nnext_n next entry vss vss nmos_lvt l=20n nfin=2
Cw_entry entry vss {0.15f*wire_scale}
Cw_next next vss {0.15f*wire_scale}
.ends

vdd vdd 0 {vdd}
vsource_p source_p 0 pulse({vdd} 0 40p 15p 15p {period/2-15p} {period})
vsource_n source_n 0 pulse(0 {vdd} 40p 15p 15p {period/2-15p} {period})
xdrive_p source_p gck vdd 0 gate_output
xdrive_n source_n gckb vdd 0 gate_output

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

xline gck gckb coded9 coded8 coded7 coded6 coded5 coded4 coded3 coded2 coded1 coded0 codee8 codee7 codee6 codee5 codee4 codee3 codee2 codee1 codee0 ckd0 ckdb0 cke0 ckeb0 vdd 0 ermin_delayline
xload_ckd ckd0 vdd 0 deskew_input
xload_ckdb ckdb0 vdd 0 deskew_input
xload_cke cke0 vdd 0 deskew_input
xload_ckeb ckeb0 vdd 0 deskew_input
cw_gck gck 0 {0.15f*wire_scale}
cw_gckb gckb 0 {0.15f*wire_scale}
cw_ckd0 ckd0 0 {0.15f*wire_scale}
cw_ckdb0 ckdb0 0 {0.15f*wire_scale}
cw_cke0 cke0 0 {0.15f*wire_scale}
cw_ckeb0 ckeb0 0 {0.15f*wire_scale}

* Add 1 GOhm from every node to ground, as in the delay line bench, where the transient operating
* point of some looped runs failed at ff_cold without it.
.option method=gear rshunt=1e9
.tran 1p 1.9n 0 1.5p

.control
* Each run sets one code on each tap, so a run gives one point of each table. Delays are taken on the
* third rising edge, after the chain has settled from its operating point. Three codes a tap suffice, as
* the quarter codes lay within 0.02 ps of the straight line through them at tt.
compose edges values 0 256 511
compose datas values 1023 512 0
let runs = length(edges)
let k = 0
while k < runs
  let e = edges[k]
  let d = datas[k]
  alterparam ecode = $&e
  alterparam dcode = $&d
  reset
  run
  let half = v(vdd)[1]/2
  meas tran edge_rise trig v(gck) val=$&half rise=3 targ v(cke0) val=$&half rise=3
  meas tran edgeb_rise trig v(gckb) val=$&half rise=3 targ v(ckeb0) val=$&half rise=3
  meas tran data_rise trig v(gck) val=$&half rise=3 targ v(ckd0) val=$&half rise=3
  meas tran datab_rise trig v(gckb) val=$&half rise=3 targ v(ckdb0) val=$&half rise=3
  let edge_ps = edge_rise*1e12
  let edgeb_ps = edgeb_rise*1e12
  let data_ps = data_rise*1e12
  let datab_ps = datab_rise*1e12
  echo "edge_ps_at_$&e = $&edge_ps"
  echo "edgeb_ps_at_$&e = $&edgeb_ps"
  echo "data_ps_at_$&d = $&data_ps"
  echo "datab_ps_at_$&d = $&datab_ps"
  let k = k + 1
end
.endc
.end
