ermin_deser and ermin_div block bench: bytes, byte clock phase and first-stage timing
* The pattern 0xB8, 0x4D is sent least significant bit first, even bits on de and odd bits on do, with
* each bit crossing half supply tq after the clock edge that samples it. Reset is released at 0.5 ns while both
* clocks are stopped low, the clocks start at 1 ns, and the two deserialisers see en rise at unrelated times.

.param tq=45p start=1n

.subckt driver a y vdd vss
Nstage_p mid a vdd vdd pmos_lvt l=20n nfin=3
Nstage_n mid a vss vss nmos_lvt l=20n nfin=2
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=4
Nout_n y mid vss vss nmos_lvt l=20n nfin=3
Cw_mid mid vss {0.15f*wire_scale}
.ends

vsupply vdd 0 {vdd}
vsupply_a vdd_a 0 {vdd}
vsupply_div vdd_div 0 {vdd}

* clocks, stopped low until start
vck ck_source 0 pulse(0 {vdd} {start} 15p 15p 110p 250p)
vckb ckb_source 0 pulse(0 {vdd} {start+125p} 15p 15p 110p 250p)
xck_a ck_source ck_a vdd 0 driver
xckb_a ckb_source ckb_a vdd 0 driver
xck_b ck_source ck_b vdd 0 driver
xckb_b ckb_source ckb_b vdd 0 driver
xck_div ck_source ck_div vdd 0 driver

* data, bit pair k in the k-th clock period after start
veven even_source 0 pwl(0 {vdd} 10p 0 500p 0 510p {vdd} 750p {vdd} 760p 0 1000p 0 1010p {vdd}
+ 1500p {vdd} 1510p 0 1750p 0 1760p {vdd} 2000p {vdd} td={start+tq+2.5p} r=0)
vodd odd_source 0 pwl(0 0 250p 0 260p {vdd} 1000p {vdd} 1010p 0 1250p 0 1260p {vdd} 1500p {vdd}
+ 1510p 0 2000p 0 td={start+125p+tq+2.5p} r=0)
xde even_source de vdd 0 driver
xdo odd_source do vdd 0 driver

vrstb rstb 0 pwl(0 0 500p 0 520p {vdd})
ven_a en_a 0 pwl(0 0 2437p 0 2457p {vdd})
ven_b en_b 0 pwl(0 0 3810p 0 3830p {vdd})

xa de do ck_a ckb_a rstb en_a a7 a6 a5 a4 a3 a2 a1 a0 bclk_a vdd_a 0 ermin_deser
xb de do ck_b ckb_b rstb en_b b7 b6 b5 b4 b3 b2 b1 b0 bclk_b vdd 0 ermin_deser
xdiv ck_div rstb bclk_div vdd_div 0 ermin_div

* gearbox inputs
cbclk_a bclk_a 0 1f
cbclk_b bclk_b 0 1f
cbclk_div bclk_div 0 1f
ca7 a7 0 0.5f
ca6 a6 0 0.5f
ca5 a5 0 0.5f
ca4 a4 0 0.5f
ca3 a3 0 0.5f
ca2 a2 0 0.5f
ca1 a1 0 0.5f
ca0 a0 0 0.5f
cb7 b7 0 0.5f
cb6 b6 0 0.5f
cb5 b5 0 0.5f
cb4 b4 0 0.5f
cb3 b3 0 0.5f
cb2 b2 0 0.5f
cb1 b1 0 0.5f
cb0 b0 0 0.5f

* Add 10 GOhm on every node, because the operating point ends in NaN at ss, 0.735 V and -20 C without it.
.options rshunt=1e10
.tran 2p 9.6n 0 2p
.control
run
let half = v(vdd)[0]/2

* bytes at the falling edges of bclk, 0x4D on odd edges and 0xB8 on even edges once both are enabled
let byte_errors = 0
foreach edge 2 3 4 5 6 7 8
  let byte_a = 0
  let byte_b = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level_a find v(a$bit) when v(bclk_a)=0.35 fall=$edge
    meas tran level_b find v(b$bit) when v(bclk_b)=0.35 fall=$edge
    let byte_a = byte_a + weight*(level_a gt half)
    let byte_b = byte_b + weight*(level_b gt half)
    let weight = 2*weight
  end
  echo "byte_a_$edge = $&byte_a"
  echo "byte_b_$edge = $&byte_b"
  if $edge ge 5
    let expected = 184 - 107*($edge - 2*floor($edge/2))
    let byte_errors = byte_errors + (byte_a ne expected) + (byte_b ne expected)
  end
end
echo "byte_errors = $&byte_errors"

* byte clock phase
meas tran bclk_first when v(bclk_a)=0.35 rise=1
meas tran skew_b_first trig v(bclk_a) val=0.35 rise=1 targ v(bclk_b) val=0.35 rise=1
meas tran skew_b_last trig v(bclk_a) val=0.35 rise=8 targ v(bclk_b) val=0.35 rise=8
meas tran skew_div_last trig v(bclk_a) val=0.35 rise=8 targ v(bclk_div) val=0.35 rise=8
meas tran bclk_high trig v(bclk_a) val=0.35 rise=6 targ v(bclk_a) val=0.35 fall=6
meas tran bclk_period trig v(bclk_a) val=0.35 rise=6 targ v(bclk_a) val=0.35 rise=7

* supply, stopped in reset and running with en high
meas tran stop_current avg i(vsupply_a) from=100p to=450p
meas tran run_current avg i(vsupply_a) from=5n to=9n
meas tran div_current avg i(vsupply_div) from=5n to=9n
let stop_nw = -1e9*stop_current*v(vdd)[0]
let power_uw = -1e6*run_current*v(vdd)[0]
let div_power_uw = -1e6*div_current*v(vdd)[0]
echo "stop_nw = $&stop_nw"
echo "power_uw = $&power_uw"
echo "div_power_uw = $&div_power_uw"

* byte output delay, toggling bits only
meas tran edge_time when v(bclk_a)=0.35 rise=7
let window = edge_time - 100p
let earliest = 1
let latest = -1
foreach bit 0 2 4 5 6 7
  meas tran settle when v(a$bit)=0.35 cross=1 td=$&window
  let earliest = min(earliest, settle - edge_time)
  let latest = max(latest, settle - edge_time)
end
let bclk_to_d_min_ps = 1e12*earliest
let bclk_to_d_ps = 1e12*latest
echo "bclk_to_d_min_ps = $&bclk_to_d_min_ps"
echo "bclk_to_d_ps = $&bclk_to_d_ps"

* setup margin of the first capture stage, by bisection on the data delay
set passing = 45
set failing = 205
repeat 6
  let trial = ($passing + $failing)/2
  set trial_ps = "$&trial"
  let delay = trial*1e-12
  alterparam tq = $&delay
  reset
  tran 2p 6n 0 2p
  let half = v(vdd)[0]/2
  let first_byte = 0
  let second_byte = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level_first find v(a$bit) when v(bclk_a)=0.35 fall=4
    meas tran level_second find v(a$bit) when v(bclk_a)=0.35 fall=5
    let first_byte = first_byte + weight*(level_first gt half)
    let second_byte = second_byte + weight*(level_second gt half)
    let weight = 2*weight
  end
  if (first_byte eq 184) & (second_byte eq 77)
    set passing = $trial_ps
  else
    set failing = $trial_ps
  end
end
let setup_margin_ps = $passing - 45
echo "setup_margin_ps = $&setup_margin_ps"
.endc
.end
