* ERMIN CTLE: two source-degenerated PMOS stages with resistive loads

.subckt ermin_ctle inp inn outp outn ib en vdd vss

* enable
Nen_p enb en vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, rvt for low leakage
Nen_n enb en vss vss nmos_rvt l=20n nfin=1 $ logic inverter, rvt for low leakage

* current mirror input
Nref ib gate vdd vdd pmos_lvt l=20n nfin=8 $ diode for the 50 uA reference, sets the tail unit
Npass_n ib en gate vss nmos_rvt l=20n nfin=2 $ closes the diode loop when enabled
Npass_p gate enb ib vdd pmos_rvt l=20n nfin=2 $ closes the diode loop when enabled
Noff gate en vdd vdd pmos_rvt l=20n nfin=2 $ parks every tail gate at vdd in LP

* first stage
* The degeneration gives 9.5 dB of boost to 4 GHz, less than the channel loss, because
* the eye through the channel is widest there and closes with more peaking.
Ntail1p s1p gate vdd vdd pmos_lvt l=20n nfin=64 $ eight times the diode, 340 uA a side at its low drain voltage
Ntail1n s1n gate vdd vdd pmos_lvt l=20n nfin=64 $ eight times the diode, 340 uA a side at its low drain voltage
Nin1p o1n inp s1p vdd pmos_slvt l=20n nfin=48 $ 48 fins keep the gate-source voltage low, leaving the tail 0.14 V at ss_cold
Nin1n o1p inn s1n vdd pmos_slvt l=20n nfin=48 $ matches Nin1p
Rdeg1 s1p s1n {700*rscale}
Cdeg1 s1p s1n {300f*cscale}
Rload1p o1p vss {500*rscale}
Rload1n o1n vss {500*rscale}

* second stage
Ntail2p s2p gate vdd vdd pmos_lvt l=20n nfin=80 $ ten times the diode, 420 uA a side at its low drain voltage
Ntail2n s2n gate vdd vdd pmos_lvt l=20n nfin=80 $ ten times the diode, 420 uA a side at its low drain voltage
Nin2p outn o1p s2p vdd pmos_slvt l=20n nfin=48 $ same as the first stage, its input sits lower at 0.17 V
Nin2n outp o1n s2n vdd pmos_slvt l=20n nfin=48 $ matches Nin2p
Rdeg2 s2p s2n {700*rscale}
Cdeg2 s2p s2n {300f*cscale}
Rload2p outp vss {600*rscale}
Rload2n outn vss {600*rscale}

* wire loads
Cw_enb enb vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_s1p s1p vss {0.15f*wire_scale}
Cw_s1n s1n vss {0.15f*wire_scale}
Cw_o1p o1p vss {0.15f*wire_scale}
Cw_o1n o1n vss {0.15f*wire_scale}
Cw_s2p s2p vss {0.15f*wire_scale}
Cw_s2n s2n vss {0.15f*wire_scale}
.ends ermin_ctle
