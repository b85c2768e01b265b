ermin_sampler for the model: aperture, trim step, resolve time and input capacitance
* Run: python3 benches/spice.py CORNER benches/blocks/model_sampler.sp ermin_sampler ermin_deser
* The clock comes from a copy of the deskew's output stages, loaded by the DESER and divider clock inputs as
* ckd is in the lane, and q drives the DESER's first capture stage. The inputs come through the CTLE's
* 600 ohm loads around vcm.

* Add a 10 GOhm shunt on every node, because without it the operating point ends in NaN at the cold corners.
.options rshunt=1e10

.param vcm=0.25 vdiff=0 astep=0 period=250p rsource=600 first=200p
.param ramp=0 ramp_start=1n ramp_stop=13n
.param sign=0 bit3=0 bit2=0 bit1=0 bit0=0 clock_base=0

.subckt deskew_output a y vdd vss
Nstage_p mid a vdd vdd pmos_lvt l=20n nfin=2
Nstage_n mid a vss vss nmos_lvt l=20n nfin=2
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=6
Nout_n y mid vss vss nmos_lvt l=20n nfin=6
Cw_mid mid vss {0.15f*wire_scale}
.ends

vsupply vdd 0 {vdd}
vsampler vdd_sampler 0 {vdd}

* clock
vclock clock_source 0 pulse({clock_base} {vdd} {first} 15p 15p 110p {period})
xclock clock_source clk vdd 0 deskew_output
Ndeser_ck_p deser_ckn clk vdd vdd pmos_lvt l=20n nfin=4
Ndeser_ck_n deser_ckn clk 0 0 nmos_lvt l=20n nfin=3
cw_deser_ckn deser_ckn 0 {0.15f*wire_scale}
Ndivider_ck_p divider_ckn clk vdd vdd pmos_lvt l=20n nfin=4
Ndivider_ck_n divider_ckn clk 0 0 nmos_lvt l=20n nfin=3
cw_divider_ckn divider_ckn 0 {0.15f*wire_scale}

* input, the sum of an alternating pattern, a slow ramp and steps that move 2 ps later each cycle
vdiff diff ramp pwl(0 {-vdiff} {first+period/2} {-vdiff} {first+period/2+10p} {vdiff} {first+3*period/2} {vdiff}
+ {first+3*period/2+10p} {-vdiff} {first+5*period/2} {-vdiff}) r={first+period/2}
vramp ramp steps pwl(0 {-ramp} {ramp_start} {-ramp} {ramp_stop} {ramp})
vsteps steps 0 pwl(
+ 0.0p {-astep} 170.0p {-astep} 200.0p {astep} 422.0p {astep} 452.0p {-astep} 674.0p {-astep} 704.0p {astep} 926.0p {astep}
+ 956.0p {-astep} 1178.0p {-astep} 1208.0p {astep} 1430.0p {astep} 1460.0p {-astep} 1682.0p {-astep} 1712.0p {astep} 1934.0p {astep}
+ 1964.0p {-astep} 2186.0p {-astep} 2216.0p {astep} 2438.0p {astep} 2468.0p {-astep} 2690.0p {-astep} 2720.0p {astep} 2942.0p {astep}
+ 2972.0p {-astep} 3194.0p {-astep} 3224.0p {astep} 3446.0p {astep} 3476.0p {-astep} 3698.0p {-astep} 3728.0p {astep} 3950.0p {astep}
+ 3980.0p {-astep} 4202.0p {-astep} 4232.0p {astep} 4454.0p {astep} 4484.0p {-astep} 4706.0p {-astep} 4736.0p {astep} 4958.0p {astep}
+ 4988.0p {-astep} 5210.0p {-astep} 5240.0p {astep} 5462.0p {astep} 5492.0p {-astep} 5714.0p {-astep} 5744.0p {astep} 5966.0p {astep}
+ 5996.0p {-astep} 6218.0p {-astep} 6248.0p {astep} 6470.0p {astep} 6500.0p {-astep} 6722.0p {-astep} 6752.0p {astep} 6974.0p {astep}
+ 7004.0p {-astep} 7226.0p {-astep} 7256.0p {astep} 7478.0p {astep} 7508.0p {-astep} 7730.0p {-astep} 7760.0p {astep})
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
cw_clk clk 0 {0.15f*wire_scale}

.tran 2p 8.2n 0 2p
.control
* Aperture: the input toggles once a cycle, 15 ps before the clock edge in the first cycle and 2 ps later
* in each cycle after, so the sampler takes the new value until the step passes its sampling instant.
alterparam astep = 20m
reset
tran 2p 8.2n 0 2p
set wr_singlescale
set wr_vecnames
wrdata sampler_aperture.txt v(clk) v(diff) v(q)

* resolve time at 30 mV and 3 mV, both output directions
alterparam astep = 0
foreach level 30 3
  if $level = 30
    alterparam vdiff = 30m
  else
    alterparam vdiff = 3m
  end
  reset
  tran 1p 3.2n 0 1p
  let half = v(vdd)[0]/2
  meas tran clock_edge when v(clk)=$&half rise=5
  meas tran q_rise when v(q)=$&half rise=1 td=$&clock_edge
  meas tran q_fall when v(q)=$&half fall=1 td=$&clock_edge
  let resolve_rise = 1e12*(q_rise - clock_edge - 250p*floor((q_rise - clock_edge)/250p))
  let resolve_fall = 1e12*(q_fall - clock_edge - 250p*floor((q_fall - clock_edge)/250p))
  let resolve = max(resolve_rise, resolve_fall)
  echo "resolve_ps_at_$level = $&resolve"
end

* Offset at trim magnitude 15 of either sign, from a ramp of 4 mV a period over +-96 mV. The offset is
* the ramp at the clock edge whose decision first raises q, less half a step.
alterparam vdiff = 0
alterparam ramp = 96m
alterparam bit3 = 1
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
* The lowered threshold lies below zero, so its run stops when the ramp has passed zero.
foreach sign 0 1
  alterparam sign = $sign
  reset
  if $sign = 0
    tran 2p 13n 0 2p
  else
    tran 2p 7n 0 2p
  end
  let half = v(vdd)[0]/2
  meas tran flip when v(q)=$&half rise=1 td=1n
  let edge = 200p + 250p*floor((flip - 200p)/250p)
  let offset_mv = 1e3*(-96m + 192m*(edge - 1n)/12n) - 2
  let code = 16*$sign + 15
  echo "offset_mv_at_$&code = $&offset_mv"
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
let input_reset_ff = 1e15*abs(imag(i(vinp_meter)/v(inp)))/(2*pi*4e9)
echo "input_reset_ff = $&input_reset_ff"
alterparam clock_base = {vdd}
reset
ac lin 1 4g 4g
let input_decided_ff = 1e15*abs(imag(i(vinp_meter)/v(inp)))/(2*pi*4e9)
echo "input_decided_ff = $&input_decided_ff"
.endc
.end
