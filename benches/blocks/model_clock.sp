ermin clock front end for the model: pads through TERM, CTLE, CLKRX and CLKGATE to gck
* Run: python3 benches/spice.py CORNER benches/blocks/model_clock.sp ermin_channel ermin_bias ermin_term ermin_ctle ermin_clkrx ermin_clkgate
* The forwarded clock is sent through the channel as the bench transmitter sends it, so the pads carry
* the lane's own clock, and gck drives copies of the delay line's input stages. The model takes the pads
* to ck from here, where the real clock gate loads ck, and the rest from model_path.sp.

.param ui={1/bitrate} edge=41.667p gate_open=4n
.csparam ui={1/bitrate}

.subckt line_input a vdd vss
Nstage_p entry a vdd vdd pmos_lvt l=20n nfin=2
Nstage_n entry a vss vss nmos_lvt l=20n nfin=2
Nslot vdd entry vdd vss nmos_slvt l=20n nfin=65
Nnext_p next entry vdd vdd pmos_lvt l=20n nfin=2
Nnext_n next entry vss vss nmos_lvt l=20n nfin=2
Cw_entry entry vss {0.15f*wire_scale}
Cw_next next vss {0.15f*wire_scale}
.ends

vdd vdd 0 {vdd}
vdd_front vdd_front 0 {vdd}
vdd_gate vdd_gate 0 {vdd}

* Transmitter, p rising at the centre of every even bit. Both lines start at the common mode, because a
* clock that starts from a zero leaves a slow channel tail that moves the pad crossings for nanoseconds.
vclock_p clock_p 0 pwl(0 0.2 {ui/2-edge/2} 0.2 {ui/2+edge/2} 0.4 {3*ui/2-edge/2} 0.4 {3*ui/2+edge/2} 0
+ {5*ui/2-edge/2} 0 {5*ui/2+edge/2} 0.4) r={ui/2+edge/2}
vclock_n clock_n 0 pwl(0 0.2 {ui/2-edge/2} 0.2 {ui/2+edge/2} 0 {3*ui/2-edge/2} 0 {3*ui/2+edge/2} 0.4
+ {5*ui/2-edge/2} 0.4 {5*ui/2+edge/2} 0) r={ui/2+edge/2}
rclock_p clock_p txp 50
rclock_n clock_n txn 50
xchannel txp txn cp cn ermin_channel

* clock lane front end, enabled from the start
xbias vdd ibd ibc ibr vdd_front 0 ermin_bias
rbias_data vdd_front ibd 5k
xterm cp cn vdd vdd_front 0 ermin_term
xctle cp cn ckcp ckcn ibc vdd 0 vdd_front 0 ermin_ctle
xclkrx ckcp ckcn ibr vdd ck ckb vdd_front 0 ermin_clkrx
vgate_en gate_en 0 pwl(0 0 {gate_open} 0 {gate_open+20p} {vdd})
xgate ck ckb gate_en gck gckb vdd_gate 0 ermin_clkgate
xdata_ck gck vdd_gate 0 line_input
xedge_ck gck vdd_gate 0 line_input
xdata_ckb gckb vdd_gate 0 line_input
xedge_ckb gckb vdd_gate 0 line_input

cw_ckcp ckcp 0 {0.15f*wire_scale}
cw_ckcn ckcn 0 {0.15f*wire_scale}
cw_ibc ibc 0 {0.15f*wire_scale}
cw_ibr ibr 0 {0.15f*wire_scale}
cw_ck ck 0 {0.15f*wire_scale}
cw_ckb ckb 0 {0.15f*wire_scale}
cw_gck gck 0 {0.15f*wire_scale}
cw_gckb gckb 0 {0.15f*wire_scale}
bpads pads 0 v = v(cp) - v(cn)

.option method=gear
.tran 1p {gate_open+1.2n} 0 2p

.control
run
let half = v(vdd)[0]/2
* Each stage is taken on the edge that produced the next, found within half a period before it. The pads
* are taken within half a period either side, because the CTLE leads a 4 GHz sine by a few ps.
meas tran gck_rise when v(gck)=$&half rise=3
let window = gck_rise - 125p
meas tran ck_rise when v(ck)=$&half rise=1 td=$&window
let window = ck_rise - 125p
meas tran pad_rise when v(pads)=0 rise=1 td=$&window
meas tran gckb_rise when v(gckb)=$&half rise=3
let window = gckb_rise - 125p
meas tran ckb_rise when v(ckb)=$&half rise=1 td=$&window
let window = ckb_rise - 125p
meas tran pad_fall when v(pads)=0 fall=1 td=$&window
let window = gck_rise - 1n
meas tran pad_swing pp v(pads) from=$&window to=$&gck_rise
let front_ps = 1e12*(gck_rise - pad_rise)
let frontb_ps = 1e12*(gckb_rise - pad_fall)
let receiver_ps = 1e12*(ck_rise - pad_rise)
let receiverb_ps = 1e12*(ckb_rise - pad_fall)
let gate_ps = 1e12*(gck_rise - ck_rise)
let pad_swing_mv = 1e3*pad_swing
echo "front_ps = $&front_ps"
echo "frontb_ps = $&frontb_ps"
echo "receiver_ps = $&receiver_ps"
echo "receiverb_ps = $&receiverb_ps"
echo "gate_ps = $&gate_ps"
echo "pad_swing_mv = $&pad_swing_mv"
let spacing_ps = 1e12*(gckb_rise - gck_rise - ui)
echo "gck_spacing_ps = $&spacing_ps"
.endc
.end
