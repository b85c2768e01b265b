ERMIN data CTLE: AC response from the pads, with termination, pads and sampler load

Vsup vdd 0 {vdd}
Vsupb vddb 0 {vdd}
Ven en 0 {vdd}
Vsp srcp 0 dc 0.2 ac 0.5
Vsn srcn 0 dc 0.2 ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50
Cpadp padp 0 200f
Cpadn padn 0 200f

xbias en ib ib1 ib2 vddb 0 ermin_bias
xterm padp padn en vdd 0 ermin_term
xctle padp padn outp outn ib en 0 vdd 0 ermin_ctle
* four sampler inputs at 1.5 fF and their wire
Cloadp outp 0 6.6f
Cloadn outn 0 6.6f
* other bias outputs
Rib1 vddb ib1 5k
Rib2 vddb ib2 5k

.control
op
let supply_ua = -1e6*i(Vsup)
let out_cm = (v(outp) + v(outn))/2
let stage1_cm = (v(xctle.o1p) + v(xctle.o1n))/2
let tail1_vsd = v(vdd) - v(xctle.s1p)
let tail2_vsd = v(vdd) - v(xctle.s2p)
print supply_ua out_cm stage1_cm tail1_vsd tail2_vsd

ac dec 40 10meg 40g
let gain = vdb(outp, outn) - vdb(padp, padn)
meas ac dc_gain_db find gain at=10meg
meas ac peak_gain_db max gain
meas ac peak_ghz max_at gain
meas ac gain_4g_db find gain at=4g
let boost_4g_db = gain_4g_db - dc_gain_db
let peak_ghz = peak_ghz/1e9
print dc_gain_db peak_gain_db peak_ghz boost_4g_db
.endc
.end
