* ERMIN deskew: per-lane fine delay, a pair of 8-stage varactor-loaded inverter chains
* Monotonic by construction: every bit switches whole varactor unit cells on two-stage slots, top bit and lower slots alternate so both sides of a carry see the same neighbours, and a carry adds one cell more than it removes.

.subckt ermin_deskew ck ckb code5 code4 code3 code2 code1 code0
+ trimck4 trimck3 trimck2 trimck1 trimck0 trimckb4 trimckb3 trimckb2 trimckb1 trimckb0 cko ckob vdd vss

* tune lines
* A varactor is on while its tune line is low, and each driver scales with the fins on its line.
Ntune_p_5 tune5 code5 vdd vdd pmos_lvt l=20n nfin=48 $ an eighth of the varactor fins it drives
Ntune_n_5 tune5 code5 vss vss nmos_lvt l=20n nfin=48 $ an eighth of the varactor fins it drives
Ntune_p_4 tune4 code4 vdd vdd pmos_lvt l=20n nfin=24 $ an eighth of the varactor fins it drives
Ntune_n_4 tune4 code4 vss vss nmos_lvt l=20n nfin=24 $ an eighth of the varactor fins it drives
Ntune_p_3 tune3 code3 vdd vdd pmos_lvt l=20n nfin=12 $ an eighth of the varactor fins it drives
Ntune_n_3 tune3 code3 vss vss nmos_lvt l=20n nfin=12 $ an eighth of the varactor fins it drives
Ntune_p_2 tune2 code2 vdd vdd pmos_lvt l=20n nfin=6 $ an eighth of the varactor fins it drives
Ntune_n_2 tune2 code2 vss vss nmos_lvt l=20n nfin=6 $ an eighth of the varactor fins it drives
Ntune_p_1 tune1 code1 vdd vdd pmos_lvt l=20n nfin=3 $ an eighth of the varactor fins it drives
Ntune_n_1 tune1 code1 vss vss nmos_lvt l=20n nfin=3 $ an eighth of the varactor fins it drives
Ntune_p_0 tune0 code0 vdd vdd pmos_lvt l=20n nfin=2 $ an eighth of the varactor fins it drives
Ntune_n_0 tune0 code0 vss vss nmos_lvt l=20n nfin=2 $ an eighth of the varactor fins it drives

* ck phase
Nentry_p_skewck skewck_entry ck vdd vdd pmos_lvt l=20n nfin=2 $ same stage as the chain
Nentry_n_skewck skewck_entry ck vss vss nmos_lvt l=20n nfin=2 $ same stage as the chain
Nload_skewck_entry vdd skewck_entry vdd vss nmos_slvt l=20n nfin=48 $ idle slot cell, first stage sees a chain slope
Nstage_p_skewck1 skewck1 skewck_entry vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewck1 skewck1 skewck_entry vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewck1 tune5 skewck1 tune5 vss nmos_slvt l=20n nfin=48 $ top bit, 16 codes over two stages
Nstage_p_skewck2 skewck2 skewck1 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewck2 skewck2 skewck1 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewck2 tune5 skewck2 tune5 vss nmos_slvt l=20n nfin=48 $ top bit, 16 codes over two stages
Nstage_p_skewck3 skewck3 skewck2 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewck3 skewck3 skewck2 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewck3 tune4 skewck3 tune4 vss nmos_slvt l=20n nfin=48 $ 16 codes over two stages
Nstage_p_skewck4 skewck4 skewck3 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewck4 skewck4 skewck3 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewck4 tune4 skewck4 tune4 vss nmos_slvt l=20n nfin=48 $ 16 codes over two stages
Nstage_p_skewck5 skewck5 skewck4 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewck5 skewck5 skewck4 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewck5 tune5 skewck5 tune5 vss nmos_slvt l=20n nfin=48 $ top bit, 16 codes over two stages
Nstage_p_skewck6 skewck6 skewck5 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewck6 skewck6 skewck5 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewck6 tune5 skewck6 tune5 vss nmos_slvt l=20n nfin=48 $ top bit, 16 codes over two stages
Nstage_p_skewck7 skewck7 skewck6 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewck7 skewck7 skewck6 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewck7_0 tune0 skewck7 tune0 vss nmos_slvt l=20n nfin=3 $ one code over two stages
Nload_skewck7_1 tune1 skewck7 tune1 vss nmos_slvt l=20n nfin=6 $ 2 codes over two stages
Nload_skewck7_2 tune2 skewck7 tune2 vss nmos_slvt l=20n nfin=12 $ 4 codes over two stages
Nload_skewck7_3 tune3 skewck7 tune3 vss nmos_slvt l=20n nfin=24 $ 8 codes over two stages
Nstage_p_skewck8 skewck8 skewck7 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewck8 skewck8 skewck7 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewck8_0 tune0 skewck8 tune0 vss nmos_slvt l=20n nfin=3 $ one code over two stages
Nload_skewck8_1 tune1 skewck8 tune1 vss nmos_slvt l=20n nfin=6 $ 2 codes over two stages
Nload_skewck8_2 tune2 skewck8 tune2 vss nmos_slvt l=20n nfin=12 $ 4 codes over two stages
Nload_skewck8_3 tune3 skewck8 tune3 vss nmos_slvt l=20n nfin=24 $ 8 codes over two stages
Nexit_p_skewck skewck_exit skewck8 vdd vdd pmos_lvt l=20n nfin=2 $ same stage as the chain
Nexit_n_skewck skewck_exit skewck8 vss vss nmos_lvt l=20n nfin=2 $ same stage as the chain
Nload_skewck_exit vdd skewck_exit vdd vss nmos_slvt l=20n nfin=48 $ idle slot cell, last stage sees a chain load
Nbuffer_p_skewck skewck_drive skewck_exit vdd vdd pmos_lvt l=20n nfin=2 $ output buffer
Nbuffer_n_skewck skewck_drive skewck_exit vss vss nmos_lvt l=20n nfin=2 $ output buffer
Ndrive_p_skewck cko skewck_drive vdd vdd pmos_lvt l=20n nfin=6 $ output driver
Ndrive_n_skewck cko skewck_drive vss vss nmos_lvt l=20n nfin=6 $ output driver

* ckb phase
Nentry_p_skewckb skewckb_entry ckb vdd vdd pmos_lvt l=20n nfin=2 $ same stage as the chain
Nentry_n_skewckb skewckb_entry ckb vss vss nmos_lvt l=20n nfin=2 $ same stage as the chain
Nload_skewckb_entry vdd skewckb_entry vdd vss nmos_slvt l=20n nfin=48 $ idle slot cell, first stage sees a chain slope
Nstage_p_skewckb1 skewckb1 skewckb_entry vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewckb1 skewckb1 skewckb_entry vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewckb1 tune5 skewckb1 tune5 vss nmos_slvt l=20n nfin=48 $ top bit, 16 codes over two stages
Nstage_p_skewckb2 skewckb2 skewckb1 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewckb2 skewckb2 skewckb1 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewckb2 tune5 skewckb2 tune5 vss nmos_slvt l=20n nfin=48 $ top bit, 16 codes over two stages
Nstage_p_skewckb3 skewckb3 skewckb2 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewckb3 skewckb3 skewckb2 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewckb3 tune4 skewckb3 tune4 vss nmos_slvt l=20n nfin=48 $ 16 codes over two stages
Nstage_p_skewckb4 skewckb4 skewckb3 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewckb4 skewckb4 skewckb3 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewckb4 tune4 skewckb4 tune4 vss nmos_slvt l=20n nfin=48 $ 16 codes over two stages
Nstage_p_skewckb5 skewckb5 skewckb4 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewckb5 skewckb5 skewckb4 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewckb5 tune5 skewckb5 tune5 vss nmos_slvt l=20n nfin=48 $ top bit, 16 codes over two stages
Nstage_p_skewckb6 skewckb6 skewckb5 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewckb6 skewckb6 skewckb5 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewckb6 tune5 skewckb6 tune5 vss nmos_slvt l=20n nfin=48 $ top bit, 16 codes over two stages
Nstage_p_skewckb7 skewckb7 skewckb6 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewckb7 skewckb7 skewckb6 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewckb7_0 tune0 skewckb7 tune0 vss nmos_slvt l=20n nfin=3 $ one code over two stages
Nload_skewckb7_1 tune1 skewckb7 tune1 vss nmos_slvt l=20n nfin=6 $ 2 codes over two stages
Nload_skewckb7_2 tune2 skewckb7 tune2 vss nmos_slvt l=20n nfin=12 $ 4 codes over two stages
Nload_skewckb7_3 tune3 skewckb7 tune3 vss nmos_slvt l=20n nfin=24 $ 8 codes over two stages
Nstage_p_skewckb8 skewckb8 skewckb7 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nstage_n_skewckb8 skewckb8 skewckb7 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nload_skewckb8_0 tune0 skewckb8 tune0 vss nmos_slvt l=20n nfin=3 $ one code over two stages
Nload_skewckb8_1 tune1 skewckb8 tune1 vss nmos_slvt l=20n nfin=6 $ 2 codes over two stages
Nload_skewckb8_2 tune2 skewckb8 tune2 vss nmos_slvt l=20n nfin=12 $ 4 codes over two stages
Nload_skewckb8_3 tune3 skewckb8 tune3 vss nmos_slvt l=20n nfin=24 $ 8 codes over two stages
Nexit_p_skewckb skewckb_exit skewckb8 vdd vdd pmos_lvt l=20n nfin=2 $ same stage as the chain
Nexit_n_skewckb skewckb_exit skewckb8 vss vss nmos_lvt l=20n nfin=2 $ same stage as the chain
Nload_skewckb_exit vdd skewckb_exit vdd vss nmos_slvt l=20n nfin=48 $ idle slot cell, last stage sees a chain load
Nbuffer_p_skewckb skewckb_drive skewckb_exit vdd vdd pmos_lvt l=20n nfin=2 $ output buffer
Nbuffer_n_skewckb skewckb_drive skewckb_exit vss vss nmos_lvt l=20n nfin=2 $ output buffer
Ndrive_p_skewckb ckob skewckb_drive vdd vdd pmos_lvt l=20n nfin=6 $ output driver
Ndrive_n_skewckb ckob skewckb_drive vss vss nmos_lvt l=20n nfin=6 $ output driver

* wire loads
Cw_skewck_entry skewck_entry vss {0.15f*wire_scale}
Cw_skewck1 skewck1 vss {0.15f*wire_scale}
Cw_skewck2 skewck2 vss {0.15f*wire_scale}
Cw_skewck3 skewck3 vss {0.15f*wire_scale}
Cw_skewck4 skewck4 vss {0.15f*wire_scale}
Cw_skewck5 skewck5 vss {0.15f*wire_scale}
Cw_skewck6 skewck6 vss {0.15f*wire_scale}
Cw_skewck7 skewck7 vss {0.15f*wire_scale}
Cw_skewck8 skewck8 vss {0.15f*wire_scale}
Cw_skewck_exit skewck_exit vss {0.15f*wire_scale}
Cw_skewck_drive skewck_drive vss {0.15f*wire_scale}
Cw_skewckb_entry skewckb_entry vss {0.15f*wire_scale}
Cw_skewckb1 skewckb1 vss {0.15f*wire_scale}
Cw_skewckb2 skewckb2 vss {0.15f*wire_scale}
Cw_skewckb3 skewckb3 vss {0.15f*wire_scale}
Cw_skewckb4 skewckb4 vss {0.15f*wire_scale}
Cw_skewckb5 skewckb5 vss {0.15f*wire_scale}
Cw_skewckb6 skewckb6 vss {0.15f*wire_scale}
Cw_skewckb7 skewckb7 vss {0.15f*wire_scale}
Cw_skewckb8 skewckb8 vss {0.15f*wire_scale}
Cw_skewckb_exit skewckb_exit vss {0.15f*wire_scale}
Cw_skewckb_drive skewckb_drive vss {0.15f*wire_scale}
Cw_tune5 tune5 vss {0.15f*wire_scale}
Cw_tune4 tune4 vss {0.15f*wire_scale}
Cw_tune3 tune3 vss {0.15f*wire_scale}
Cw_tune2 tune2 vss {0.15f*wire_scale}
Cw_tune1 tune1 vss {0.15f*wire_scale}
Cw_tune0 tune0 vss {0.15f*wire_scale}
.ends ermin_deskew
