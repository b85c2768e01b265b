* ERMIN deskew: per-lane fine delay, a pair of 8-stage varactor-loaded inverter chains
* Monotonic by construction: every bit switches whole varactor unit cells on two-stage slots, top bit and lower slots alternate so both sides of a carry see the same neighbours, and a carry adds one cell more than it removes.
* Each phase has its own 5-bit trim on the stages either side of its chain and on its buffer, so the even and odd delays can be moved apart to null their mismatch skew.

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

* trim lines
* Each phase has its own lines, which therefore carry no cancelling charge from the other phase, and each
* driver again scales with the fins on its line.
Ntrim_p_ck4 trimck_line4 trimck4 vdd vdd pmos_lvt l=20n nfin=16 $ an eighth of the varactor fins it drives
Ntrim_n_ck4 trimck_line4 trimck4 vss vss nmos_lvt l=20n nfin=16 $ an eighth of the varactor fins it drives
Ntrim_p_ck3 trimck_line3 trimck3 vdd vdd pmos_lvt l=20n nfin=8 $ an eighth of the varactor fins it drives
Ntrim_n_ck3 trimck_line3 trimck3 vss vss nmos_lvt l=20n nfin=8 $ an eighth of the varactor fins it drives
Ntrim_p_ck2 trimck_line2 trimck2 vdd vdd pmos_lvt l=20n nfin=4 $ an eighth of the varactor fins it drives
Ntrim_n_ck2 trimck_line2 trimck2 vss vss nmos_lvt l=20n nfin=4 $ an eighth of the varactor fins it drives
Ntrim_p_ck1 trimck_line1 trimck1 vdd vdd pmos_lvt l=20n nfin=2 $ an eighth of the varactor fins it drives
Ntrim_n_ck1 trimck_line1 trimck1 vss vss nmos_lvt l=20n nfin=2 $ an eighth of the varactor fins it drives
Ntrim_p_ck0 trimck_line0 trimck0 vdd vdd pmos_lvt l=20n nfin=1 $ an eighth of the varactor fins it drives
Ntrim_n_ck0 trimck_line0 trimck0 vss vss nmos_lvt l=20n nfin=1 $ an eighth of the varactor fins it drives
Ntrim_p_ckb4 trimckb_line4 trimckb4 vdd vdd pmos_lvt l=20n nfin=16 $ an eighth of the varactor fins it drives
Ntrim_n_ckb4 trimckb_line4 trimckb4 vss vss nmos_lvt l=20n nfin=16 $ an eighth of the varactor fins it drives
Ntrim_p_ckb3 trimckb_line3 trimckb3 vdd vdd pmos_lvt l=20n nfin=8 $ an eighth of the varactor fins it drives
Ntrim_n_ckb3 trimckb_line3 trimckb3 vss vss nmos_lvt l=20n nfin=8 $ an eighth of the varactor fins it drives
Ntrim_p_ckb2 trimckb_line2 trimckb2 vdd vdd pmos_lvt l=20n nfin=4 $ an eighth of the varactor fins it drives
Ntrim_n_ckb2 trimckb_line2 trimckb2 vss vss nmos_lvt l=20n nfin=4 $ an eighth of the varactor fins it drives
Ntrim_p_ckb1 trimckb_line1 trimckb1 vdd vdd pmos_lvt l=20n nfin=2 $ an eighth of the varactor fins it drives
Ntrim_n_ckb1 trimckb_line1 trimckb1 vss vss nmos_lvt l=20n nfin=2 $ an eighth of the varactor fins it drives
Ntrim_p_ckb0 trimckb_line0 trimckb0 vdd vdd pmos_lvt l=20n nfin=1 $ an eighth of the varactor fins it drives
Ntrim_n_ckb0 trimckb_line0 trimckb0 vss vss nmos_lvt l=20n nfin=1 $ an eighth of the varactor fins it drives

* ck phase
Nentry_p_skewck skewck_entry ck vdd vdd pmos_lvt l=20n nfin=2 $ same stage as the chain
Nentry_n_skewck skewck_entry ck vss vss nmos_lvt l=20n nfin=2 $ same stage as the chain
* Trim fins sit alike on both ends of the chain, so the code carries still see equal neighbours.
Ntrim_skewck_entry_4 trimck_line4 skewck_entry trimck_line4 vss nmos_slvt l=20n nfin=48 $ trim, 16 codes at 3 fins a code
Ntrim_skewck_entry_3 trimck_line3 skewck_entry trimck_line3 vss nmos_slvt l=20n nfin=24 $ trim, 8 codes at 3 fins a code
Ntrim_skewck_entry_2 trimck_line2 skewck_entry trimck_line2 vss nmos_slvt l=20n nfin=12 $ trim, 4 codes at 3 fins a code
Ntrim_skewck_entry_1 trimck_line1 skewck_entry trimck_line1 vss nmos_slvt l=20n nfin=6 $ trim, 2 codes at 3 fins a code
Ntrim_skewck_entry_0 trimck_line0 skewck_entry trimck_line0 vss nmos_slvt l=20n nfin=3 $ trim, one code at 3 fins a code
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
Ntrim_skewck_exit_4 trimck_line4 skewck_exit trimck_line4 vss nmos_slvt l=20n nfin=48 $ trim, 16 codes at 3 fins a code
Ntrim_skewck_exit_3 trimck_line3 skewck_exit trimck_line3 vss nmos_slvt l=20n nfin=24 $ trim, 8 codes at 3 fins a code
Ntrim_skewck_exit_2 trimck_line2 skewck_exit trimck_line2 vss nmos_slvt l=20n nfin=12 $ trim, 4 codes at 3 fins a code
Ntrim_skewck_exit_1 trimck_line1 skewck_exit trimck_line1 vss nmos_slvt l=20n nfin=6 $ trim, 2 codes at 3 fins a code
Ntrim_skewck_exit_0 trimck_line0 skewck_exit trimck_line0 vss nmos_slvt l=20n nfin=3 $ trim, one code at 3 fins a code
Nbuffer_p_skewck skewck_drive skewck_exit vdd vdd pmos_lvt l=20n nfin=2 $ output buffer
Nbuffer_n_skewck skewck_drive skewck_exit vss vss nmos_lvt l=20n nfin=2 $ output buffer
Ntrim_skewck_drive_4 trimck_line4 skewck_drive trimck_line4 vss nmos_slvt l=20n nfin=32 $ trim, 16 codes at 2 fins a code
Ntrim_skewck_drive_3 trimck_line3 skewck_drive trimck_line3 vss nmos_slvt l=20n nfin=16 $ trim, 8 codes at 2 fins a code
Ntrim_skewck_drive_2 trimck_line2 skewck_drive trimck_line2 vss nmos_slvt l=20n nfin=8 $ trim, 4 codes at 2 fins a code
Ntrim_skewck_drive_1 trimck_line1 skewck_drive trimck_line1 vss nmos_slvt l=20n nfin=4 $ trim, 2 codes at 2 fins a code
Ntrim_skewck_drive_0 trimck_line0 skewck_drive trimck_line0 vss nmos_slvt l=20n nfin=2 $ trim, one code at 2 fins a code
Ndrive_p_skewck cko skewck_drive vdd vdd pmos_lvt l=20n nfin=6 $ output driver
Ndrive_n_skewck cko skewck_drive vss vss nmos_lvt l=20n nfin=6 $ output driver

* ckb phase
Nentry_p_skewckb skewckb_entry ckb vdd vdd pmos_lvt l=20n nfin=2 $ same stage as the chain
Nentry_n_skewckb skewckb_entry ckb vss vss nmos_lvt l=20n nfin=2 $ same stage as the chain
* Trim fins sit alike on both ends of the chain, so the code carries still see equal neighbours.
Ntrim_skewckb_entry_4 trimckb_line4 skewckb_entry trimckb_line4 vss nmos_slvt l=20n nfin=48 $ trim, 16 codes at 3 fins a code
Ntrim_skewckb_entry_3 trimckb_line3 skewckb_entry trimckb_line3 vss nmos_slvt l=20n nfin=24 $ trim, 8 codes at 3 fins a code
Ntrim_skewckb_entry_2 trimckb_line2 skewckb_entry trimckb_line2 vss nmos_slvt l=20n nfin=12 $ trim, 4 codes at 3 fins a code
Ntrim_skewckb_entry_1 trimckb_line1 skewckb_entry trimckb_line1 vss nmos_slvt l=20n nfin=6 $ trim, 2 codes at 3 fins a code
Ntrim_skewckb_entry_0 trimckb_line0 skewckb_entry trimckb_line0 vss nmos_slvt l=20n nfin=3 $ trim, one code at 3 fins a code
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
Ntrim_skewckb_exit_4 trimckb_line4 skewckb_exit trimckb_line4 vss nmos_slvt l=20n nfin=48 $ trim, 16 codes at 3 fins a code
Ntrim_skewckb_exit_3 trimckb_line3 skewckb_exit trimckb_line3 vss nmos_slvt l=20n nfin=24 $ trim, 8 codes at 3 fins a code
Ntrim_skewckb_exit_2 trimckb_line2 skewckb_exit trimckb_line2 vss nmos_slvt l=20n nfin=12 $ trim, 4 codes at 3 fins a code
Ntrim_skewckb_exit_1 trimckb_line1 skewckb_exit trimckb_line1 vss nmos_slvt l=20n nfin=6 $ trim, 2 codes at 3 fins a code
Ntrim_skewckb_exit_0 trimckb_line0 skewckb_exit trimckb_line0 vss nmos_slvt l=20n nfin=3 $ trim, one code at 3 fins a code
Nbuffer_p_skewckb skewckb_drive skewckb_exit vdd vdd pmos_lvt l=20n nfin=2 $ output buffer
Nbuffer_n_skewckb skewckb_drive skewckb_exit vss vss nmos_lvt l=20n nfin=2 $ output buffer
Ntrim_skewckb_drive_4 trimckb_line4 skewckb_drive trimckb_line4 vss nmos_slvt l=20n nfin=32 $ trim, 16 codes at 2 fins a code
Ntrim_skewckb_drive_3 trimckb_line3 skewckb_drive trimckb_line3 vss nmos_slvt l=20n nfin=16 $ trim, 8 codes at 2 fins a code
Ntrim_skewckb_drive_2 trimckb_line2 skewckb_drive trimckb_line2 vss nmos_slvt l=20n nfin=8 $ trim, 4 codes at 2 fins a code
Ntrim_skewckb_drive_1 trimckb_line1 skewckb_drive trimckb_line1 vss nmos_slvt l=20n nfin=4 $ trim, 2 codes at 2 fins a code
Ntrim_skewckb_drive_0 trimckb_line0 skewckb_drive trimckb_line0 vss nmos_slvt l=20n nfin=2 $ trim, one code at 2 fins a code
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
Cw_trimck_line4 trimck_line4 vss {0.15f*wire_scale}
Cw_trimck_line3 trimck_line3 vss {0.15f*wire_scale}
Cw_trimck_line2 trimck_line2 vss {0.15f*wire_scale}
Cw_trimck_line1 trimck_line1 vss {0.15f*wire_scale}
Cw_trimck_line0 trimck_line0 vss {0.15f*wire_scale}
Cw_trimckb_line4 trimckb_line4 vss {0.15f*wire_scale}
Cw_trimckb_line3 trimckb_line3 vss {0.15f*wire_scale}
Cw_trimckb_line2 trimckb_line2 vss {0.15f*wire_scale}
Cw_trimckb_line1 trimckb_line1 vss {0.15f*wire_scale}
Cw_trimckb_line0 trimckb_line0 vss {0.15f*wire_scale}
.ends ermin_deskew
