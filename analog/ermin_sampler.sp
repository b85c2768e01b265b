* ermin_sampler
.subckt ermin_sampler inp inn clk trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* clock
Nclock_p clkb clk vdd vdd pmos_lvt l=20n nfin=4 $ pulls clkb low fast, it turns the tail on
Nclock_n clkb clk vss vss nmos_lvt l=20n nfin=3 $ reset edge is not timing critical

* strongarm
Ntail tail clkb vdd vdd pmos_lvt l=20n nfin=12 $ tail sized for 60 ps resolve at ss
Nin_p sidep inp tail vdd pmos_slvt l=20n nfin=8 $ input pair, slvt for headroom at 0.2 V common mode
Nin_n siden inn tail vdd pmos_slvt l=20n nfin=8 $ input pair, matches Nin_p
Nlatch_pp outn outp sidep vdd pmos_slvt l=20n nfin=4 $ cross-coupled PMOS, half the input pair
Nlatch_pn outp outn siden vdd pmos_slvt l=20n nfin=4 $ cross-coupled PMOS, matches Nlatch_pp
Nlatch_np outn outp vss vss nmos_slvt l=20n nfin=3 $ cross-coupled NMOS regenerates from a low threshold
Nlatch_nn outp outn vss vss nmos_slvt l=20n nfin=3 $ cross-coupled NMOS, matches Nlatch_np
Nreset_sp sidep clkb vss vss nmos_lvt l=20n nfin=2 $ reset within the 125 ps low phase
Nreset_sn siden clkb vss vss nmos_lvt l=20n nfin=2 $ reset, matches Nreset_sp
Nreset_op outp clkb vss vss nmos_lvt l=20n nfin=2 $ reset, matches Nreset_sp
Nreset_on outn clkb vss vss nmos_lvt l=20n nfin=2 $ reset, matches Nreset_sp

* offset trim
* trim4 low loads siden and raises the threshold, trim4 high loads sidep and lowers it.
* The small capacitors are above binary weight because each plate's wire load hides part of its capacitor.
* The bank spans at least 45 mV either way at ff, where the trim is weakest, so that none of the offset bench's
* twenty mismatch seeds saturates there.
Nsign_inv_p trim4b trim4 vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum size
Nsign_inv_n trim4b trim4 vss vss nmos_rvt l=20n nfin=1 $ static control, minimum size
Nside_p bankp trim4 vss vss nmos_lvt l=20n nfin=12 $ carries all four bit currents of side p
Nside_n bankn trim4b vss vss nmos_lvt l=20n nfin=12 $ carries all four bit currents of side n
Ctrim_p3 sidep plate_p3 {1.32f*cscale}
Ctrim_p2 sidep plate_p2 {0.66f*cscale}
Ctrim_p1 sidep plate_p1 {0.40f*cscale}
Ctrim_p0 sidep plate_p0 {0.25f*cscale}
Ctrim_n3 siden plate_n3 {1.32f*cscale}
Ctrim_n2 siden plate_n2 {0.66f*cscale}
Ctrim_n1 siden plate_n1 {0.40f*cscale}
Ctrim_n0 siden plate_n0 {0.25f*cscale}
Nbit_p3 plate_p3 trim3 bankp vss nmos_lvt l=20n nfin=8 $ bit switch, fins scale with the capacitor for even steps
Nbit_p2 plate_p2 trim2 bankp vss nmos_lvt l=20n nfin=4 $ bit switch, fins scale with the capacitor
Nbit_p1 plate_p1 trim1 bankp vss nmos_lvt l=20n nfin=2 $ bit switch, fins scale with the capacitor
Nbit_p0 plate_p0 trim0 bankp vss nmos_lvt l=20n nfin=1 $ bit switch, minimum size
Nbit_n3 plate_n3 trim3 bankn vss nmos_lvt l=20n nfin=8 $ bit switch, matches Nbit_p3
Nbit_n2 plate_n2 trim2 bankn vss nmos_lvt l=20n nfin=4 $ bit switch, matches Nbit_p2
Nbit_n1 plate_n1 trim1 bankn vss nmos_lvt l=20n nfin=2 $ bit switch, fins scale with the capacitor
Nbit_n0 plate_n0 trim0 bankn vss nmos_lvt l=20n nfin=1 $ bit switch, minimum size

* sr latch
* Both outputs are driven straight from the StrongARM, so neither edge of q waits for qb as it would in a NOR latch.
Nset_inv_p outp_b outp vdd vdd pmos_lvt l=20n nfin=2 $ drives the q pull-up
Nset_inv_n outp_b outp vss vss nmos_lvt l=20n nfin=1 $ drives the q pull-up
Nreset_inv_p outn_b outn vdd vdd pmos_lvt l=20n nfin=2 $ drives the qb pull-up
Nreset_inv_n outn_b outn vss vss nmos_lvt l=20n nfin=1 $ drives the qb pull-up
Nq_up q outp_b vdd vdd pmos_lvt l=20n nfin=3 $ overpowers the keeper
Nq_down q outn vss vss nmos_lvt l=20n nfin=2 $ overpowers the keeper
Nqb_up qb outn_b vdd vdd pmos_lvt l=20n nfin=3 $ overpowers the keeper
Nqb_down qb outp vss vss nmos_lvt l=20n nfin=2 $ overpowers the keeper
Nkeep_q_p q qb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum size
Nkeep_q_n q qb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum size
Nkeep_qb_p qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum size
Nkeep_qb_n qb q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum size

* wire loads
Cw_clkb clkb vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_sidep sidep vss {0.15f*wire_scale}
Cw_siden siden vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_trim4b trim4b vss {0.15f*wire_scale}
Cw_bankp bankp vss {0.15f*wire_scale}
Cw_bankn bankn vss {0.15f*wire_scale}
Cw_plate_p3 plate_p3 vss {0.15f*wire_scale}
Cw_plate_p2 plate_p2 vss {0.15f*wire_scale}
Cw_plate_p1 plate_p1 vss {0.15f*wire_scale}
Cw_plate_p0 plate_p0 vss {0.15f*wire_scale}
Cw_plate_n3 plate_n3 vss {0.15f*wire_scale}
Cw_plate_n2 plate_n2 vss {0.15f*wire_scale}
Cw_plate_n1 plate_n1 vss {0.15f*wire_scale}
Cw_plate_n0 plate_n0 vss {0.15f*wire_scale}
Cw_outp_b outp_b vss {0.15f*wire_scale}
Cw_outn_b outn_b vss {0.15f*wire_scale}
.ends
