* ERMIN clock gate: latch-based gate of both clock phases, outputs rest low

* Transmission-gate latch, transparent while its clock input is low, with a static feedback loop.
.subckt ermin_clkgate_latch d q clkp clkn vdd vss
Ninput_n d clkn store vss nmos_lvt l=20n nfin=1 $ input pass gate
Ninput_p d clkp store vdd pmos_lvt l=20n nfin=1 $ input pass gate
Nstore_p stored store vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Nstore_n stored store vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Nout_p q stored vdd vdd pmos_lvt l=20n nfin=1 $ drives the next latch and one gate input
Nout_n q stored vss vss nmos_lvt l=20n nfin=1 $ drives the next latch and one gate input
Nhold_n q clkp store vss nmos_rvt l=20n nfin=1 $ feedback pass gate, closed while the clock is high
Nhold_p q clkn store vdd pmos_rvt l=20n nfin=1 $ feedback pass gate, closed while the clock is high
Cw_store store vss {0.15f*wire_scale}
Cw_stored stored vss {0.15f*wire_scale}
.ends ermin_clkgate_latch

* The enable passes a latch open while ck is high before the latch that gates ck, so a late enable edge
* has a whole phase to settle. The ckb latch takes the ck latch output, so gck always starts and stops first.
* The ckb latch opens while ck is high, from the ck latch clocks, so it has closed before the ck latch opens
* as ckb rises. Clocked from a buffered ckb it stayed open for the buffer's delay after ckb rose.
.subckt ermin_clkgate ck ckb en gck gckb vdd vss

* latch clocks
Nck_inv_p ckn ck vdd vdd pmos_lvt l=20n nfin=1 $ latch clock, same load as the ckb side
Nck_inv_n ckn ck vss vss nmos_lvt l=20n nfin=1 $ latch clock, same load as the ckb side
Nck_buf_p ckp ckn vdd vdd pmos_lvt l=20n nfin=2 $ clocks two latches
Nck_buf_n ckp ckn vss vss nmos_lvt l=20n nfin=2 $ clocks two latches
Nckb_inv_p ckbn ckb vdd vdd pmos_lvt l=20n nfin=1 $ matches Nck_inv_p
Nckb_inv_n ckbn ckb vss vss nmos_lvt l=20n nfin=1 $ matches Nck_inv_n
Nckb_buf_p ckbp ckbn vdd vdd pmos_lvt l=20n nfin=1 $ latch clock
Nckb_buf_n ckbp ckbn vss vss nmos_lvt l=20n nfin=1 $ latch clock

* enable latches
xsync en sync ckbp ckbn vdd vss ermin_clkgate_latch
xpass sync pass ckp ckn vdd vss ermin_clkgate_latch
xpassb pass passb ckn ckp vdd vss ermin_clkgate_latch

* ck gate
Ngate_p1 gated pass vdd vdd pmos_lvt l=20n nfin=2 $ NAND, matches the ckb side
Ngate_p2 gated ck vdd vdd pmos_lvt l=20n nfin=2 $ NAND, ck input next to the output
Ngate_n2 gated ck gate_stack vss nmos_lvt l=20n nfin=3 $ NAND stack, ck input next to the output
Ngate_n1 gate_stack pass vss vss nmos_lvt l=20n nfin=3 $ NAND stack
Ngck_p gck gated vdd vdd pmos_lvt l=20n nfin=4 $ drives both delay line taps
Ngck_n gck gated vss vss nmos_lvt l=20n nfin=4 $ drives both delay line taps

* ckb gate
Ngateb_p1 gatedb passb vdd vdd pmos_lvt l=20n nfin=2 $ matches Ngate_p1
Ngateb_p2 gatedb ckb vdd vdd pmos_lvt l=20n nfin=2 $ matches Ngate_p2
Ngateb_n2 gatedb ckb gateb_stack vss nmos_lvt l=20n nfin=3 $ matches Ngate_n2
Ngateb_n1 gateb_stack passb vss vss nmos_lvt l=20n nfin=3 $ matches Ngate_n1
Ngckb_p gckb gatedb vdd vdd pmos_lvt l=20n nfin=4 $ matches Ngck_p
Ngckb_n gckb gatedb vss vss nmos_lvt l=20n nfin=4 $ matches Ngck_n

* wire loads
Cw_ckn ckn vss {0.15f*wire_scale}
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_ckbn ckbn vss {0.15f*wire_scale}
Cw_ckbp ckbp vss {0.15f*wire_scale}
Cw_sync sync vss {0.15f*wire_scale}
Cw_pass pass vss {0.15f*wire_scale}
Cw_passb passb vss {0.15f*wire_scale}
Cw_gated gated vss {0.15f*wire_scale}
Cw_gate_stack gate_stack vss {0.15f*wire_scale}
Cw_gatedb gatedb vss {0.15f*wire_scale}
Cw_gateb_stack gateb_stack vss {0.15f*wire_scale}
.ends ermin_clkgate
