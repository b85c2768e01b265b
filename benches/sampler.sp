ermin_sampler: time to resolve 30 mV, untrimmed, on the lane's CTLE, clock driver and DESER load
* The even data sampler sits on ckd as in the lane: the data DESKEW drives ckd from a tap-gate-like
* inverter pair, ckd also clocks the DESER and the divider, and q feeds the DESER. The odd sampler, the DESER's
* ckdb input and the divider's dummy inverter load ckdb. Both samplers hang on the data CTLE, whose cal
* holds its outputs at its own common mode, through the test input in series.

.param vdiff=30m vlarge=200m period={2/bitrate} first=200p
* Change the input between the last decision and the next ckd edge. ckd rises 197 ps (ff_cold) to 312 ps
* (ss_hot, wire loads doubled) after the source, so an input change 145 ps after the source comes at least
* 52 ps before the edge it feeds and 31 ps after the last q crossing.
.param input_lead=270p

vsupply vdd 0 {vdd}

* clock source and tap-gate-like drivers
vsource_p source_p 0 pulse(0 {vdd} {first} 20p 20p {period/2-20p} {period})
vsource_n source_n 0 pulse({vdd} 0 {first} 20p 20p {period/2-20p} {period})
Ndriver_p1 ckn source_p vdd vdd pmos_lvt l=20n nfin=2
Ndriver_n1 ckn source_p 0 0 nmos_lvt l=20n nfin=2
Ndriver_p2 ck ckn vdd vdd pmos_lvt l=20n nfin=4
Ndriver_n2 ck ckn 0 0 nmos_lvt l=20n nfin=4
Ndriver_p3 ckbn source_n vdd vdd pmos_lvt l=20n nfin=2
Ndriver_n3 ckbn source_n 0 0 nmos_lvt l=20n nfin=2
Ndriver_p4 ckb ckbn vdd vdd pmos_lvt l=20n nfin=4
Ndriver_n4 ckb ckbn 0 0 nmos_lvt l=20n nfin=4

* data deskew at mid code, phase trims at mid
xdeskew ck ckb vdd 0 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 ckd ckdb vdd 0 ermin_deskew

* input, its sign alternating every period, changing half a period before each ckd edge
* From the seventh edge the input grows to 200 mV, so even a sampler that cannot resolve 30 mV toggles there
* and its time to resolve comes out past the next edge instead of voiding the run.
vdiff diff 0 pwl(0 {-vdiff}
+ {first+input_lead-period/2+1*period} {-vdiff} {first+input_lead-period/2+1*period+10p} {vdiff}
+ {first+input_lead-period/2+2*period} {vdiff} {first+input_lead-period/2+2*period+10p} {-vdiff}
+ {first+input_lead-period/2+3*period} {-vdiff} {first+input_lead-period/2+3*period+10p} {vdiff}
+ {first+input_lead-period/2+4*period} {vdiff} {first+input_lead-period/2+4*period+10p} {-vdiff}
+ {first+input_lead-period/2+5*period} {-vdiff} {first+input_lead-period/2+5*period+10p} {vdiff}
+ {first+input_lead-period/2+6*period} {vdiff} {first+input_lead-period/2+6*period+10p} {-vlarge}
+ {first+input_lead-period/2+7*period} {-vlarge} {first+input_lead-period/2+7*period+10p} {vlarge}
+ {first+input_lead-period/2+8*period} {vlarge} {first+input_lead-period/2+8*period+10p} {-vlarge}
+ {first+input_lead-period/2+9*period} {-vlarge} {first+input_lead-period/2+9*period+10p} {vlarge})

* data CTLE with its bias and termination, the transmitter's common mode at the pads
vtransmitter transmitter 0 0.2
rtransmitter_p transmitter padp 50
rtransmitter_n transmitter padn 50
cpadp padp 0 200f
cpadn padn 0 200f
xbias vdd ib ib1 ib2 vdd 0 ermin_bias
rib1 vdd ib1 5k
rib2 vdd ib2 5k
xterm padp padn vdd vdd 0 ermin_term
xctle padp padn outp outn ib vdd vdd vdd 0 ermin_ctle
einp sp outp diff 0 0.5
einn sn outn diff 0 -0.5

* samplers untrimmed
xeven sp sn ckd 0 0 0 0 0 qde qdeb vdd 0 ermin_sampler
xodd sp sn ckdb 0 0 0 0 0 qdo qdob vdd 0 ermin_sampler

* DESER, divider and the divider's dummy on ckdb
vrstb rstb 0 pwl(0 0 {first} 0 {first+20p} {vdd})
xdeser qde qdo ckd ckdb rstb vdd d7 d6 d5 d4 d3 d2 d1 d0 bclkd vdd 0 ermin_deser
xdivider ckd rstb bclk vdd 0 ermin_div
Nckdb_dummy_p ckdb_dummy ckdb vdd vdd pmos_lvt l=20n nfin=4
Nckdb_dummy_n ckdb_dummy ckdb 0 0 nmos_lvt l=20n nfin=3

* wire loads
cw_ck ck 0 {0.15f*wire_scale}
cw_ckb ckb 0 {0.15f*wire_scale}
cw_ckd ckd 0 {0.15f*wire_scale}
cw_ckdb ckdb 0 {0.15f*wire_scale}
cw_sp sp 0 {0.15f*wire_scale}
cw_sn sn 0 {0.15f*wire_scale}
cw_qde qde 0 {0.15f*wire_scale}
cw_qdeb qdeb 0 {0.15f*wire_scale}
cw_qdo qdo 0 {0.15f*wire_scale}
cw_qdob qdob 0 {0.15f*wire_scale}
cw_bclkd bclkd 0 {0.15f*wire_scale}
cw_ckdb_dummy ckdb_dummy 0 {0.15f*wire_scale}

* Add 1 GOhm on every node, because the operating point ends in NaN without it, as in the delay line and
* deskew decks. Keep chgtol at 1e-17, because the default exceeds the charge of a small node. The 2 ps step
* leaves the resolve time within 0.05 ps of a run at 0.25 ps and 1e-18 C at ss_hot.
.options method=gear rshunt=1e9 chgtol=1e-17
.csparam period={2/bitrate} first={first}
.tran 2p {first+10*period} 0 2p

.control
run
* The input changes sign every period, so q toggles after every clock edge, rising after one and falling after
* the next. Each edge's time counts to the first crossing of q after it, which a sampler too slow for the
* period pushes past the next edge.
let half = v(vdd)[0]/2
meas tran clock_rise5 when v(ckd)=$&half rise=5
meas tran clock_rise6 when v(ckd)=$&half rise=6
meas tran q_edge5 when v(qde)=$&half cross=1 td=$&clock_rise5
meas tran q_edge6 when v(qde)=$&half cross=1 td=$&clock_rise6
let resolve_edge5_ps = 1e12*(q_edge5 - clock_rise5)
let resolve_edge6_ps = 1e12*(q_edge6 - clock_rise6)
let resolve_ps = max(resolve_edge5_ps, resolve_edge6_ps)
let clock_lead_ps = 1e12*(clock_rise5 - 4*period - first)
let common = (v(outp) + v(outn))/2
let window_end = first + 10*period
meas tran common_mode_v avg common from=$&clock_rise5 to=$&window_end
echo "resolve_edge5_ps = $&resolve_edge5_ps"
echo "resolve_edge6_ps = $&resolve_edge6_ps"
echo "clock_lead_ps = $&clock_lead_ps"
* A CTLE whose bias did not start leaves the samplers near 0 V, outside the 0.2 to 0.3 V they are designed
* for, so the deck then prints no resolve time and the row fails.
if (common_mode_v ge 0.2) & (common_mode_v le 0.3)
  echo "resolve_ps = $&resolve_ps"
else
  echo "no resolve_ps, since the CTLE's output common mode lies outside 0.2 to 0.3 V"
end
.endc
.end
