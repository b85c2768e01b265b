ermin lane clock path for the model: ck through the clock gate, delay line, tap gates and deskews to the clock inputs
* Run: python3 benches/characterise.py --corner CORNER (run "path"), which adds the lane netlist
* The deck runs the lane subcircuit itself, so every stage, load and wire of its clock path is the lane's.
* The delays start at ck, where model_clock.sp ends.

.param dcode=0 ecode=0 dskew=32 eskew=32 trim=16 period={2/bitrate} gate_open=100p div_release=50p
.csparam period={2/bitrate}

vsupply supply 0 {vdd}

* pads
vclock_p clock_p 0 sin(0.2 0.2 {bitrate/2})
vclock_n clock_n 0 sin(0.2 -0.2 {bitrate/2})
rclock_p clock_p cp 50
rclock_n clock_n cn 50
vdata_p data_p 0 0.4
vdata_n data_n 0 0
rdata_p data_p dp 50
rdata_n data_n dn 50

* enables of the data state, the clock gate opened and the dividers released after the operating point
vbias_en bias_en 0 {vdd}
vctle_en ctle_en 0 {vdd}
vclkctle_en clkctle_en 0 {vdd}
vclkrx_en clkrx_en 0 {vdd}
vclkterm_en clkterm_en 0 {vdd}
vterm_en term_en 0 {vdd}
vdtap_en dtap_en 0 {vdd}
vetap_en etap_en 0 {vdd}
vddes_en ddes_en 0 {vdd}
vedes_en edes_en 0 {vdd}
vgate_en gate_en_source 0 pwl(0 0 {gate_open} 0 {gate_open+20p} {vdd})
rgate_en gate_en_source gate_en 100
vdiv_rstb div_rstb_source 0 pwl(0 0 {div_release} 0 {div_release+20p} {vdd})
rdiv_rstb div_rstb_source div_rstb 100

* codes through the logic output resistance, sampler trims at zero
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
vdskd5 dskd5_source 0 {vdd*(floor(dskew/32) - 2*floor(dskew/64))}
rdskd5 dskd5_source dskd5 200
vdskd4 dskd4_source 0 {vdd*(floor(dskew/16) - 2*floor(dskew/32))}
rdskd4 dskd4_source dskd4 200
vdskd3 dskd3_source 0 {vdd*(floor(dskew/8) - 2*floor(dskew/16))}
rdskd3 dskd3_source dskd3 200
vdskd2 dskd2_source 0 {vdd*(floor(dskew/4) - 2*floor(dskew/8))}
rdskd2 dskd2_source dskd2 200
vdskd1 dskd1_source 0 {vdd*(floor(dskew/2) - 2*floor(dskew/4))}
rdskd1 dskd1_source dskd1 200
vdskd0 dskd0_source 0 {vdd*(floor(dskew/1) - 2*floor(dskew/2))}
rdskd0 dskd0_source dskd0 200
vdske5 dske5_source 0 {vdd*(floor(eskew/32) - 2*floor(eskew/64))}
rdske5 dske5_source dske5 200
vdske4 dske4_source 0 {vdd*(floor(eskew/16) - 2*floor(eskew/32))}
rdske4 dske4_source dske4 200
vdske3 dske3_source 0 {vdd*(floor(eskew/8) - 2*floor(eskew/16))}
rdske3 dske3_source dske3 200
vdske2 dske2_source 0 {vdd*(floor(eskew/4) - 2*floor(eskew/8))}
rdske2 dske2_source dske2 200
vdske1 dske1_source 0 {vdd*(floor(eskew/2) - 2*floor(eskew/4))}
rdske1 dske1_source dske1 200
vdske0 dske0_source 0 {vdd*(floor(eskew/1) - 2*floor(eskew/2))}
rdske0 dske0_source dske0 200
vptde4 ptde4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
rptde4 ptde4_source ptde4 200
vptde3 ptde3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
rptde3 ptde3_source ptde3 200
vptde2 ptde2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
rptde2 ptde2_source ptde2 200
vptde1 ptde1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
rptde1 ptde1_source ptde1 200
vptde0 ptde0_source 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
rptde0 ptde0_source ptde0 200
vptdo4 ptdo4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
rptdo4 ptdo4_source ptdo4 200
vptdo3 ptdo3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
rptdo3 ptdo3_source ptdo3 200
vptdo2 ptdo2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
rptdo2 ptdo2_source ptdo2 200
vptdo1 ptdo1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
rptdo1 ptdo1_source ptdo1 200
vptdo0 ptdo0_source 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
rptdo0 ptdo0_source ptdo0 200
vptee4 ptee4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
rptee4 ptee4_source ptee4 200
vptee3 ptee3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
rptee3 ptee3_source ptee3 200
vptee2 ptee2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
rptee2 ptee2_source ptee2 200
vptee1 ptee1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
rptee1 ptee1_source ptee1 200
vptee0 ptee0_source 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
rptee0 ptee0_source ptee0 200
vpteo4 pteo4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
rpteo4 pteo4_source pteo4 200
vpteo3 pteo3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
rpteo3 pteo3_source pteo3 200
vpteo2 pteo2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
rpteo2 pteo2_source pteo2 200
vpteo1 pteo1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
rpteo1 pteo1_source pteo1 200
vpteo0 pteo0_source 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
rpteo0 pteo0_source pteo0 200

xl dp dn cp cn bias_en ctle_en clkctle_en clkrx_en clkterm_en term_en gate_en dtap_en etap_en ddes_en edes_en div_rstb 0
+ coded9 coded8 coded7 coded6 coded5 coded4 coded3 coded2 coded1 coded0
+ codee8 codee7 codee6 codee5 codee4 codee3 codee2 codee1 codee0
+ dskd5 dskd4 dskd3 dskd2 dskd1 dskd0
+ dske5 dske4 dske3 dske2 dske1 dske0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ptde4 ptde3 ptde2 ptde1 ptde0
+ ptdo4 ptdo3 ptdo2 ptdo1 ptdo0
+ ptee4 ptee3 ptee2 ptee1 ptee0
+ pteo4 pteo3 pteo2 pteo1 pteo0
+ d7 d6 d5 d4 d3 d2 d1 d0
+ e7 e6 e5 e4 e3 e2 e1 e0
+ bclk bclke supply 0 ermin_lane

* Keep chgtol at 1e-17, because the default exceeds the charge of a small node on this kit and lets the
* step alone set the timing error. At 1e-16 ckd still lies 4 ps late and at 1e-17 about 1 ps. The stop
* leaves 1.5 ns after the second gck edge, because at ss_hot with the wire loads doubled the second ckdb
* edge came after a stop of 1 ns.
.option method=gear chgtol=1e-17
* Add 1 GOhm from every node to ground, as in the line and deskew decks, because without it the operating
* point at tt with the supply or temperature moved ended in NaN after gmin and source stepping failed.
.option rshunt=1e9
.tran 1p {gate_open + 1.6*period + 1.5n} 0 5p

.control
run
rusage all
* The second edge after the gate opens lies within 0.1 ps of the later ones, where the first still carries
* the receiver's start-up. Each clock's rise is paired with the ck or ckb rise that made it.
let half = v(supply)[0]/2
meas tran gck_rise when v(xl.gck)=$&half rise=2
let window = gck_rise - period/2
meas tran ck_rise when v(xl.ck)=$&half rise=1 td=$&window
meas tran gckb_rise when v(xl.gckb)=$&half rise=2
let window = gckb_rise - period/2
meas tran ckb_rise when v(xl.ckb)=$&half rise=1 td=$&window
meas tran ckd0_rise when v(xl.ckd0)=$&half rise=2
meas tran ckd1_rise when v(xl.ckd1)=$&half rise=2
meas tran ckd_rise when v(xl.ckd)=$&half rise=2
meas tran ckdb_rise when v(xl.ckdb)=$&half rise=2
meas tran cke_rise when v(xl.cke)=$&half rise=2
meas tran ckeb_rise when v(xl.ckeb)=$&half rise=2
let path_data_ps = 1e12*(ckd_rise - ck_rise)
let path_datab_ps = 1e12*(ckdb_rise - ckb_rise)
let path_edge_ps = 1e12*(cke_rise - ck_rise)
let path_edgeb_ps = 1e12*(ckeb_rise - ckb_rise)
let path_gate_ps = 1e12*(gck_rise - ck_rise)
let path_line_ps = 1e12*(ckd0_rise - gck_rise)
let path_tap_gate_ps = 1e12*(ckd1_rise - ckd0_rise)
let path_deskew_ps = 1e12*(ckd_rise - ckd1_rise)
echo "path_data_ps = $&path_data_ps"
echo "path_datab_ps = $&path_datab_ps"
echo "path_edge_ps = $&path_edge_ps"
echo "path_edgeb_ps = $&path_edgeb_ps"
echo "path_gate_ps = $&path_gate_ps"
echo "path_line_ps = $&path_line_ps"
echo "path_tap_gate_ps = $&path_tap_gate_ps"
echo "path_deskew_ps = $&path_deskew_ps"
.endc
.end
