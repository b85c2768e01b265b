* ERMIN termination: 100 ohm differential with a switched centre tap

.subckt ermin_term padp padn term_en vdd vss

Rp padp tapp {rterm/2}
Rn padn tapn {rterm/2}

* The switch sits between the two halves at the virtual ground, so its large channel
* and junction capacitance is invisible to the differential signal.
Nsw tapp gate tapn vss nmos_rvt l=20n nfin=5600 $ 2.2 ohm at ss_cold and 0.2 V common mode, rvt keeps LP leakage near 1 uA at ff_hot

* gate driver
Ndrv1_p enb term_en vdd vdd pmos_rvt l=20n nfin=2 $ small input load for the logic
Ndrv1_n enb term_en vss vss nmos_rvt l=20n nfin=2 $ small input load for the logic
Ndrv2_p gate enb vdd vdd pmos_rvt l=20n nfin=12 $ charges the switch gate within 1 ns
Ndrv2_n gate enb vss vss nmos_rvt l=20n nfin=12 $ discharges the switch gate within 1 ns

* wire loads
Cw_tapp tapp vss {0.15f*wire_scale}
Cw_tapn tapn vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
.ends ermin_term
