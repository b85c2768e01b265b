ermin settling after REQUEST: BIAS, both CTLEs and CLKRX with its input coupling, clock running
* Run: python3 benches/blocks/settling.py CORNER
* BIAS, the CTLEs and CLKRX are enabled together at 1 ns, as the lane enters REQUEST. The data CTLE sees
* HS zero at the pads and the clock CTLE sees the forwarded clock after the channel's 14 dB at 4 GHz, so
* CLKRX starts from a small input and its coupling capacitors charge from their LP state.

.param enable=1n amplitude=0.02 common=0.2

* one supply a block, so each block's current is read alone
vbias vdd_bias 0 {vdd}
vctled vdd_ctled 0 {vdd}
vctlec vdd_ctlec 0 {vdd}
vrx vdd_rx 0 {vdd}
vgate vdd_gate 0 {vdd}

* enables as a logic output, 20 ps edge behind 100 ohm
ven en_source 0 pwl(0 0 {enable} 0 {enable+20p} {vdd})
ren en_source en 100

xbias en ibd ibc ibr vdd_bias 0 ermin_bias

* data CTLE with HS zero on its pads, loaded by four samplers
vdp dp_source 0 {common-0.05}
vdn dn_source 0 {common+0.05}
rdp dp_source dp 50
rdn dn_source dn 50
cdp dp 0 200f
cdn dn 0 200f
xctled dp dn sp sn ibd en 0 vdd_ctled 0 ermin_ctle
csp sp 0 6.6f
csn sn 0 6.6f

* clock CTLE from the clock pads, a 4 GHz near-sine through 50 ohm and the pad capacitance
vcp cp_source 0 sin({common} {amplitude} 4g 0 0 0)
vcn cn_source 0 sin({common} {-amplitude} 4g 0 0 0)
rcp cp_source cp 50
rcn cn_source cn 50
ccp cp 0 200f
ccn cn 0 200f
xctlec cp cn ckcp ckcn ibc en 0 vdd_ctlec 0 ermin_ctle
xclkrx ckcp ckcn ibr en ck ckb vdd_rx 0 ermin_clkrx

* the clock gate, closed, as CLKRX's load
xgate ck ckb 0 gck gckb vdd_gate 0 ermin_clkgate
cgck gck 0 1f
cgckb gckb 0 1f

cw_sp sp 0 {0.15f*wire_scale}
cw_sn sn 0 {0.15f*wire_scale}
cw_ckcp ckcp 0 {0.15f*wire_scale}
cw_ckcn ckcn 0 {0.15f*wire_scale}
cw_ibd ibd 0 {0.15f*wire_scale}
cw_ibc ibc 0 {0.15f*wire_scale}
cw_ibr ibr 0 {0.15f*wire_scale}
cw_ck ck 0 {0.15f*wire_scale}
cw_ckb ckb 0 {0.15f*wire_scale}

.option method=gear
.tran 1p 16n 0 2p

.control
run
set wr_singlescale
set wr_vecnames
wrdata settling.txt i(vbias) i(vctled) i(vctlec) i(vrx) v(sp) v(sn) v(ckcp) v(ckcn) v(ck) v(ckb)
.endc
.end
