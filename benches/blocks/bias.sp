ERMIN bias: output currents, settling into both CTLEs and leakage when gated
* The bias and both CTLEs are enabled together, as in REQUEST. The CLKRX input is
* stood in for by a diode-connected PMOS like the one at a CTLE ib pin.

Vsup vdd 0 {vdd}
Vctle vddc 0 {vdd}
Ven en 0 pwl(0 0 1n 0 1.025n {vdd})
xbias en ib0 ib1 ib2 vdd 0 ermin_bias

* data and clock CTLEs
Vm0 ctle0 ib0 0
Vm1 ctle1 ib1 0
Vm2 vddc m2 0
xctle0 inp inn outp0 outn0 ctle0 en 0 vddc 0 ermin_ctle
xctle1 inp inn outp1 outn1 ctle1 en 0 vddc 0 ermin_ctle
Nclkrx ib2 ib2 m2 m2 pmos_lvt l=20n nfin=8
Vinp inp 0 0.2
Vinn inn 0 0.2
Cloadp0 outp0 0 6.6f
Cloadn0 outn0 0 6.6f
Cloadp1 outp1 0 6.6f
Cloadn1 outn1 0 6.6f

.option method=gear

.control
tran 1p 41n 0 2p
meas tran gated_bias find i(Vsup) at=0.9n
meas tran gated_ctle find i(Vctle) at=0.9n
meas tran ib0 find i(Vm0) at=40n
meas tran ib1 find i(Vm1) at=40n
meas tran ib2 find i(Vm2) at=40n
meas tran bias_supply avg i(Vsup) from=38n to=40n
meas tran ctle_supply avg i(Vctle) from=38n to=40n
let ib0_ua = 1e6*ib0
let ib1_ua = 1e6*ib1
let ib2_ua = 1e6*ib2
let bias_supply_ua = -1e6*bias_supply
let ctle_supply_ua = -0.5e6*ctle_supply - ib2_ua
let gated_na = -1e9*(gated_bias + gated_ctle)

* settling of the bias outputs and of the CTLE tail currents
let err0 = abs(i(Vm0)/ib0 - 1)
let err1 = abs(i(Vm1)/ib1 - 1)
let err2 = abs(i(Vm2)/ib2 - 1)
let errc = abs(i(Vctle)/ctle_supply - 1)
meas tran settle0 when err0=0.02 cross=last
meas tran settle1 when err1=0.02 cross=last
meas tran settle2 when err2=0.02 cross=last
meas tran settlec when errc=0.02 cross=last
let bias_settle_ns = 1e9*(max(settle0, max(settle1, settle2)) - 1n)
let ctle_settle_ns = 1e9*(settlec - 1n)
print ib0_ua ib1_ua ib2_ua bias_supply_ua ctle_supply_ua gated_na bias_settle_ns ctle_settle_ns
.endc
.end
