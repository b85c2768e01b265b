ERMIN data CTLE: output common mode and output impedance as the samplers see them, cal high and low
* Equal and opposite currents into the outputs give the impedance of each output to a differential
* current, the path of a sampler's kickback less its common part.

Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vcal cal 0 {vdd}
Vtx tx 0 0.2
Rtxp tx padp 50
Rtxn tx padn 50
Cpadp padp 0 200f
Cpadn padn 0 200f

xbias en ib ib1 ib2 vdd 0 ermin_bias
xterm padp padn en vdd 0 ermin_term
xctle padp padn outp outn ib en cal vdd 0 ermin_ctle
* other bias outputs
Rib1 vdd ib1 5k
Rib2 vdd ib2 5k
Iinjp 0 outp dc 0 ac 0.5
Iinjn 0 outn dc 0 ac 0.5 180

.control
op
let cal_common_mode_v = (v(outp) + v(outn))/2
echo "cal_common_mode_v = $&cal_common_mode_v"
ac dec 10 100meg 20g
let side = mag(v(outp) - v(outn))
meas ac cal_output_ohms_100m find side at=100meg
meas ac cal_output_ohms_10g find side at=10g
alter vcal dc 0
op
let data_common_mode_v = (v(outp) + v(outn))/2
echo "data_common_mode_v = $&data_common_mode_v"
ac dec 10 100meg 20g
let side = mag(v(outp) - v(outn))
meas ac data_output_ohms_100m find side at=100meg
meas ac data_output_ohms_10g find side at=10g
.endc
.end
