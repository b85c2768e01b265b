ermin_sampler block bench: resolve time, power, input loads and offset trim
* The clock comes from an inverter like the deskew output, loaded by the DESER clock input, and q drives the
* DESER's first capture stage. The inputs come through 600 ohm from an ideal vcm, not from the CTLE, and the
* resolve time folds into one period, so the sign-off deck benches/sampler.sp gives the resolve figure.

* Add a 10 GOhm shunt on every node, because without it the operating point ends in NaN at the cold corners.
.options rshunt=1e10

.param vcm=0.25 vdiff=30m period=250p rsource=600 first=200p
.param ramp=0 ramp_start=1n ramp_stop=41n trim_ramp=80m
.param sign=0 bit3=0 bit2=0 bit1=0 bit0=0 clock_base=0

.subckt driver a y vdd vss
Nstage_p mid a vdd vdd pmos_lvt l=20n nfin=2
Nstage_n mid a vss vss nmos_lvt l=20n nfin=2
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=2
Nout_n y mid vss vss nmos_lvt l=20n nfin=1
Cw_mid mid vss {0.15f*wire_scale}
.ends

vsupply vdd 0 {vdd}
vsampler vdd_sampler 0 {vdd}

* clock
vclock clock_source 0 pulse({clock_base} {vdd} {first} 15p 15p 110p {period})
xclock clock_source clock_driven vdd 0 driver
vclock_meter clock_driven clk 0
Ndeser_ck_p deser_ckn clock_driven vdd vdd pmos_lvt l=20n nfin=4
Ndeser_ck_n deser_ckn clock_driven 0 0 nmos_lvt l=20n nfin=3
cw_deser_ckn deser_ckn 0 {0.15f*wire_scale}

* inputs, sign alternating every period and changing at the clock fall
vdiff diff ramp pwl(0 {-vdiff} {first+period/2} {-vdiff} {first+period/2+10p} {vdiff} {first+3*period/2} {vdiff}
+ {first+3*period/2+10p} {-vdiff} {first+5*period/2} {-vdiff}) r={first+period/2}
vramp ramp 0 pwl(0 {-ramp} {ramp_start} {-ramp} {ramp_stop} {ramp})
vcommon common 0 {vcm}
einp inp_source common diff 0 0.5
einn inn_source common diff 0 -0.5
vinp_meter inp_source inp_feed 0 ac 1
rinp inp_feed inp {rsource}
rinn inn_source inn {rsource}

vtrim4 trim4 0 {sign*vdd}
vtrim3 trim3 0 {bit3*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim0 trim0 0 {bit0*vdd}

xsampler inp inn clk trim4 trim3 trim2 trim1 trim0 q qb vdd_sampler 0 ermin_sampler

* next stage, the DESER capture flop held open
xload q captured vdd 0 0 vdd 0 ermin_deser_fall
cw_qb qb 0 {0.15f*wire_scale}

.csparam period={period} first={first} stop={first+12*period} ramp_start={ramp_start} ramp_stop={ramp_stop}
.csparam trim_ramp={trim_ramp}
.tran 1p {first+12*period} 0 1p
.control
run
let half = v(vdd)[0]/2

* resolve time, both output directions
meas tran clock_edge when v(clk)=$&half rise=5
meas tran q_rise when v(q)=$&half rise=1 td=$&clock_edge
meas tran q_fall when v(q)=$&half fall=1 td=$&clock_edge
let resolve_rise_ps = 1e12*(q_rise - clock_edge - period*floor((q_rise - clock_edge)/period))
let resolve_fall_ps = 1e12*(q_fall - clock_edge - period*floor((q_fall - clock_edge)/period))
let resolve_ps = max(resolve_rise_ps, resolve_fall_ps)
echo "resolve_rise_ps = $&resolve_rise_ps"
echo "resolve_fall_ps = $&resolve_fall_ps"
echo "resolve_ps = $&resolve_ps"

* clock edge, clock pin charge and sampler power
meas tran clock_rise_ps trig v(clk) val=0.07 rise=5 targ v(clk) val=0.63 rise=5
let clock_rise_ps = 1e12*clock_rise_ps
echo "clock_rise_ps = $&clock_rise_ps"
meas tran clock_charge integ i(vclock_meter) from={clock_edge-period/8} to={clock_edge+period/2}
let clock_cap_ff = 1e15*clock_charge/v(vdd)[0]
echo "clock_cap_ff = $&clock_cap_ff"
meas tran supply_current avg i(vsampler) from=$&clock_edge to={clock_edge+8*period}
let power_uw = -1e6*supply_current*v(vdd)[0]
echo "power_uw = $&power_uw"
meas tran idle_current avg i(vsampler) from=100p to=190p
let idle_nw = -1e9*idle_current*v(vdd)[0]
echo "idle_nw = $&idle_nw"

* offset for a few trim codes (trim4..trim0 as a number), from a ramp of 1 mV per period
* The ramp spans 160 periods, so the full trim's flip lies inside it at every crossing.
alterparam vdiff=0
alterparam ramp = $&trim_ramp
foreach sign 0 1
  foreach magnitude 0 1 7 8 15
    alterparam sign = $sign
    let weight3 = floor($magnitude/8)
    let weight2 = floor($magnitude/4) - 2*floor($magnitude/8)
    let weight1 = floor($magnitude/2) - 2*floor($magnitude/4)
    let weight0 = $magnitude - 2*floor($magnitude/2)
    alterparam bit3 = $&weight3
    alterparam bit2 = $&weight2
    alterparam bit1 = $&weight1
    alterparam bit0 = $&weight0
    reset
    tran 2p $&ramp_stop 0 2p
    let half = v(vdd)[0]/2
    meas tran flip when v(q)=$&half rise=1 td=$&ramp_start
    let edge = first + period*floor((flip - first - period/2)/period)
    let offset_mv = 1e3*trim_ramp*(2*(edge - ramp_start)/(ramp_stop - ramp_start) - 1) - 0.5
    let code = 16*$sign + $magnitude
    echo "offset_code_$&code = $&offset_mv"
  end
end

* input capacitance at 4 GHz, reset and decided
alterparam sign = 0
alterparam bit3 = 0
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
alterparam ramp = -30m
reset
ac lin 1 4g 4g
let input_cap_reset_ff = 1e15*abs(imag(i(vinp_meter)/v(inp)))/(2*pi*4e9)
echo "input_cap_reset_ff = $&input_cap_reset_ff"
alterparam clock_base = {vdd}
reset
ac lin 1 4g 4g
let input_cap_decided_ff = 1e15*abs(imag(i(vinp_meter)/v(inp)))/(2*pi*4e9)
echo "input_cap_decided_ff = $&input_cap_decided_ff"
.endc
.end
