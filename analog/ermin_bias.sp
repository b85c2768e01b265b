* ERMIN bias: constant-gm reference mirrored to three 50 uA sinks

.subckt ermin_bias en ibn0 ibn1 ibn2 vdd vss

* enable inverter
Nen_p enb en vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, rvt for low leakage
Nen_n enb en vss vss nmos_rvt l=20n nfin=1 $ logic inverter, rvt for low leakage

* beta multiplier
Nref_n nb nb vss vss nmos_lvt l=20n nfin=2 $ reference diode at 5 uA, a tenth of each output
Nres_n pb nb nr vss nmos_lvt l=20n nfin=16 $ eight times the diode, so the resistor carries n Vt ln 8
Rref nr vss {17.5k*rscale}
Nmir_p pb pb vdd vdd pmos_lvt l=20n nfin=4 $ PMOS mirror diode, lvt for headroom at ss_cold
Nmir_pr nb pb vdd vdd pmos_lvt l=20n nfin=4 $ matches the diode for a 1:1 loop

* gating
Noff_n nb enb vss vss nmos_rvt l=20n nfin=1 $ holds the reference off in LP
Noff_p pb en vdd vdd pmos_rvt l=20n nfin=1 $ holds the PMOS mirror off in LP

* startup
Nsu_p su nb vdd vdd pmos_rvt l=20n nfin=1 $ weak pull-up so the sense inverter trips low
Nsu_n su nb vss vss nmos_lvt l=20n nfin=4 $ strong pull-down skews the sense threshold low
Nkick_n pb su nk vss nmos_rvt l=20n nfin=2 $ pulls the mirror on while nb is still low
Nkick_en nk en vss vss nmos_rvt l=20n nfin=2 $ breaks the kick path in LP

* output sinks
Nout0 ibn0 nb vss vss nmos_lvt l=20n nfin=20 $ ten times the diode for 50 uA
Nout1 ibn1 nb vss vss nmos_lvt l=20n nfin=20 $ ten times the diode for 50 uA
Nout2 ibn2 nb vss vss nmos_lvt l=20n nfin=20 $ ten times the diode for 50 uA

* wire loads
Cw_enb enb vss {0.15f*wire_scale}
Cw_nb nb vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_nr nr vss {0.15f*wire_scale}
Cw_su su vss {0.15f*wire_scale}
Cw_nk nk vss {0.15f*wire_scale}
.ends ermin_bias
