ERMIN termination: switch resistance, pad capacitance and LP leakage

Vsup vdd 0 {vdd}
Ven en 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vp padp 0 dc 0.2125 ac 0.5 pwl(0 0.2125 2n 0.2125 2.1n 0.7)
Vn padn 0 dc 0.1875 ac 0.5 180 pwl(0 0.1875 2n 0.1875 2.1n 0)
xterm padp padn en vdd 0 ermin_term

.control
* HS, 25 mV across the pads
op
let idiff = -i(Vp)
let rdiff_ohm = (v(padp) - v(padn))/idiff
let rswitch_ohm = (v(xterm.tapp) - v(xterm.tapn))/idiff
print rdiff_ohm rswitch_ohm

* differential pad capacitance at 4 GHz
ac lin 1 4g 4g
let ydiff = -i(Vp)
let cdiff_ff = 1e15*imag(ydiff)/(2*pi*4e9)
print cdiff_ff

* common-mode capacitance of each pad at 4 GHz, which includes the switch behind its resistor
alter @Vn[acphase] = 0
ac lin 1 4g 4g
let ccm_ff = 1e15*imag(-i(Vp)/0.5)/(2*pi*4e9)
print ccm_ff

* LP, switch off and pads at opposite rails
tran 2p 6n 0 5p
meas tran leak find i(Vp) at=6n
meas tran supply find i(Vsup) at=6n
let leak_na = -1e9*leak
let supply_na = -1e9*supply
print leak_na supply_na
.endc
.end
