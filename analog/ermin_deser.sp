* ermin_deser: own transistor flip-flops, because the kit cells with their parasitics simulate about ten times slower
* Retiming and 1:8 deserialiser with its own divide by four. Even bits are taken on the falling edge of ck and
* odd bits on the rising edge, and both then shift on the falling edge, so the byte register that bclk loads sees
* data settled for half a ck period either side of its edge. The divider counts from the first rising edge of ck
* after reset, and en gates only the shift clock.

* dynamic flop on the rising edge, hold node cleared while disabled
.subckt ermin_deser_rise d q cp cn clear vdd vss
Nmaster_n d cn master vss nmos_lvt l=20n nfin=2 $ master pass gate
Nmaster_p d cp master vdd pmos_lvt l=20n nfin=2 $ master pass gate
Nmaster_inv_p master_b master vdd vdd pmos_lvt l=20n nfin=2 $ drives the slave pass gate
Nmaster_inv_n master_b master vss vss nmos_lvt l=20n nfin=2 $ drives the slave pass gate
Nslave_n master_b cp slave vss nmos_lvt l=20n nfin=2 $ slave pass gate
Nslave_p master_b cn slave vdd pmos_lvt l=20n nfin=2 $ slave pass gate
Nslave_inv_p q slave vdd vdd pmos_lvt l=20n nfin=2 $ drives the next stage and an output flop
Nslave_inv_n q slave vss vss nmos_lvt l=20n nfin=2 $ drives the next stage and an output flop
Nclear slave clear vss vss nmos_rvt l=20n nfin=1 $ only holds the stopped slave at a rail
Cw_master master vss {0.15f*wire_scale}
Cw_master_b master_b vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
.ends

* dynamic flop on the falling edge, hold node cleared while disabled
.subckt ermin_deser_fall d q cp cn clear vdd vss
Nmaster_n d cp master vss nmos_lvt l=20n nfin=2 $ master pass gate
Nmaster_p d cn master vdd pmos_lvt l=20n nfin=2 $ master pass gate
Nmaster_inv_p master_b master vdd vdd pmos_lvt l=20n nfin=2 $ drives the slave pass gate
Nmaster_inv_n master_b master vss vss nmos_lvt l=20n nfin=2 $ drives the slave pass gate
Nslave_n master_b cn slave vss nmos_lvt l=20n nfin=2 $ slave pass gate
Nslave_p master_b cp slave vdd pmos_lvt l=20n nfin=2 $ slave pass gate
Nslave_inv_p q slave vdd vdd pmos_lvt l=20n nfin=2 $ drives the next stage and an output flop
Nslave_inv_n q slave vss vss nmos_lvt l=20n nfin=2 $ drives the next stage and an output flop
Nclear master clear vss vss nmos_rvt l=20n nfin=1 $ only holds the stopped master at a rail
Cw_master master vss {0.15f*wire_scale}
Cw_master_b master_b vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
.ends

* flop on the rising edge with a static slave
.subckt ermin_deser_hold d q cp cn vdd vss
Nmaster_n d cn master vss nmos_lvt l=20n nfin=1 $ master pass gate, 1 GHz clock
Nmaster_p d cp master vdd pmos_lvt l=20n nfin=1 $ master pass gate, 1 GHz clock
Nmaster_inv_p master_b master vdd vdd pmos_lvt l=20n nfin=1 $ drives the slave pass gate
Nmaster_inv_n master_b master vss vss nmos_lvt l=20n nfin=1 $ drives the slave pass gate
Nslave_n master_b cp slave vss nmos_lvt l=20n nfin=1 $ slave pass gate
Nslave_p master_b cn slave vdd pmos_lvt l=20n nfin=1 $ slave pass gate
Nslave_inv_p q slave vdd vdd pmos_lvt l=20n nfin=2 $ drives the byte output
Nslave_inv_n q slave vss vss nmos_lvt l=20n nfin=2 $ drives the byte output
Nkeep_p1 keep_p q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum size
Nkeep_p2 slave cp keep_p vdd pmos_lvt l=20n nfin=1 $ keeper off while the slave is written
Nkeep_n2 slave cn keep_n vss nmos_lvt l=20n nfin=1 $ keeper off while the slave is written
Nkeep_n1 keep_n q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum size
Cw_master master vss {0.15f*wire_scale}
Cw_master_b master_b vss {0.15f*wire_scale}
Cw_slave slave vss {0.15f*wire_scale}
Cw_keep_p keep_p vss {0.15f*wire_scale}
Cw_keep_n keep_n vss {0.15f*wire_scale}
.ends

* divider flop on the rising edge, static slave, q high while rstb is low
.subckt ermin_deser_count d q q_b cp cn rstb vdd vss
Nmaster_n d cn master vss nmos_lvt l=20n nfin=1 $ master pass gate
Nmaster_p d cp master vdd pmos_lvt l=20n nfin=1 $ master pass gate
Nmaster_inv_p master_b master vdd vdd pmos_lvt l=20n nfin=1 $ drives the slave pass gate
Nmaster_inv_n master_b master vss vss nmos_lvt l=20n nfin=1 $ drives the slave pass gate
Nslave_n master_b cp q_b vss nmos_lvt l=20n nfin=1 $ slave pass gate
Nslave_p master_b cn q_b vdd pmos_lvt l=20n nfin=1 $ slave pass gate
Nnand_p1 q q_b vdd vdd pmos_lvt l=20n nfin=2 $ output NAND, drives the other flop and the bclk buffer
Nnand_p2 q rstb vdd vdd pmos_lvt l=20n nfin=2 $ reset forces q high
Nnand_n1 q q_b nand_n vss nmos_lvt l=20n nfin=2 $ NAND stack
Nnand_n2 nand_n rstb vss vss nmos_lvt l=20n nfin=2 $ NAND stack
Nkeep_p1 keep_p q vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum size
Nkeep_p2 q_b cp keep_p vdd pmos_rvt l=20n nfin=1 $ keeper off while the slave is written
Nkeep_n2 q_b cn keep_n vss nmos_rvt l=20n nfin=1 $ keeper off while the slave is written
Nkeep_n1 keep_n q vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum size
Cw_master master vss {0.15f*wire_scale}
Cw_master_b master_b vss {0.15f*wire_scale}
Cw_nand_n nand_n vss {0.15f*wire_scale}
Cw_keep_p keep_p vss {0.15f*wire_scale}
Cw_keep_n keep_n vss {0.15f*wire_scale}
.ends

.subckt ermin_deser de do ck ckb rstb en d7 d6 d5 d4 d3 d2 d1 d0 bclk vdd vss

* clock inputs
* ckb only drives a copy of the ck input inverter, so both deskew outputs see the same load.
Nck_in_p ckn ck vdd vdd pmos_lvt l=20n nfin=4 $ drives ckp, the divider and the clock gate
Nck_in_n ckn ck vss vss nmos_lvt l=20n nfin=3 $ drives ckp, the divider and the clock gate
Nckb_in_p ckb_dummy ckb vdd vdd pmos_lvt l=20n nfin=4 $ matches Nck_in_p
Nckb_in_n ckb_dummy ckb vss vss nmos_lvt l=20n nfin=3 $ matches Nck_in_n
Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=3 $ drives the divider and the enable latch
Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=2 $ drives the divider and the enable latch

* divide by four
xcount1 count2_b count1 count1_b ckp ckn rstb vdd vss ermin_deser_count
xcount2 count1 count2 count2_b ckp ckn rstb vdd vss ermin_deser_count
Nbclk_p bclk_local count2 vdd vdd pmos_lvt l=20n nfin=2 $ same chain as ermin_div keeps both byte clocks in phase
Nbclk_n bclk_local count2 vss vss nmos_lvt l=20n nfin=1 $ same chain as ermin_div
Nbclkn_p bclkn_local bclk_local vdd vdd pmos_lvt l=20n nfin=3 $ drives the pin buffer
Nbclkn_n bclkn_local bclk_local vss vss nmos_lvt l=20n nfin=2 $ drives the pin buffer
Nbclk_out_p bclk bclkn_local vdd vdd pmos_lvt l=20n nfin=4 $ drives the gearbox and the byte register
Nbclk_out_n bclk bclkn_local vss vss nmos_lvt l=20n nfin=3 $ drives the gearbox and the byte register

* byte register clock
* The byte register is clocked from the bclk pin itself, so the bytes change after bclk rises at every corner.
Nbclk_b_p bclk_b bclk vdd vdd pmos_lvt l=20n nfin=3 $ drives eight byte flops
Nbclk_b_n bclk_b bclk vss vss nmos_lvt l=20n nfin=2 $ drives eight byte flops

* shift clock gate
Nen_latch_n en ckn en_latch vss nmos_rvt l=20n nfin=1 $ open while ck is low
Nen_latch_p en ckp en_latch vdd pmos_rvt l=20n nfin=1 $ open while ck is low
Nen_inv_p disable en_latch vdd vdd pmos_rvt l=20n nfin=1 $ drives the NOR and the clear devices
Nen_inv_n disable en_latch vss vss nmos_rvt l=20n nfin=1 $ drives the NOR and the clear devices
Nnor_p1 nor_p ckn vdd vdd pmos_lvt l=20n nfin=6 $ NOR stack, drives nine flops and an inverter
Nnor_p2 shift_cp disable nor_p vdd pmos_lvt l=20n nfin=6 $ NOR stack, matches Nnor_p1
Nnor_n1 shift_cp ckn vss vss nmos_lvt l=20n nfin=3 $ NOR pull-down
Nnor_n2 shift_cp disable vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down, holds the gated clock low
Nshift_cn_p shift_cn shift_cp vdd vdd pmos_lvt l=20n nfin=5 $ drives nine flops
Nshift_cn_n shift_cn shift_cp vss vss nmos_lvt l=20n nfin=3 $ drives nine flops

* capture and shift
xeven0 de even0 shift_cp shift_cn disable vdd vss ermin_deser_fall
xeven1 even0 even1 shift_cp shift_cn disable vdd vss ermin_deser_fall
xeven2 even1 even2 shift_cp shift_cn disable vdd vss ermin_deser_fall
xeven3 even2 even3 shift_cp shift_cn disable vdd vss ermin_deser_fall
xeven4 even3 even4 shift_cp shift_cn disable vdd vss ermin_deser_fall
xodd_retime do odd_retimed shift_cp shift_cn disable vdd vss ermin_deser_rise
xodd0 odd_retimed odd0 shift_cp shift_cn disable vdd vss ermin_deser_fall
xodd1 odd0 odd1 shift_cp shift_cn disable vdd vss ermin_deser_fall
xodd2 odd1 odd2 shift_cp shift_cn disable vdd vss ermin_deser_fall
xodd3 odd2 odd3 shift_cp shift_cn disable vdd vss ermin_deser_fall

* byte register, oldest bit in d0
xbyte0 even4 d0 bclk bclk_b vdd vss ermin_deser_hold
xbyte1 odd3 d1 bclk bclk_b vdd vss ermin_deser_hold
xbyte2 even3 d2 bclk bclk_b vdd vss ermin_deser_hold
xbyte3 odd2 d3 bclk bclk_b vdd vss ermin_deser_hold
xbyte4 even2 d4 bclk bclk_b vdd vss ermin_deser_hold
xbyte5 odd1 d5 bclk bclk_b vdd vss ermin_deser_hold
xbyte6 even1 d6 bclk bclk_b vdd vss ermin_deser_hold
xbyte7 odd0 d7 bclk bclk_b vdd vss ermin_deser_hold

* wire loads
Cw_ckn ckn vss {0.15f*wire_scale}
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_ckb_dummy ckb_dummy vss {0.15f*wire_scale}
Cw_count1 count1 vss {0.15f*wire_scale}
Cw_count1_b count1_b vss {0.15f*wire_scale}
Cw_count2 count2 vss {0.15f*wire_scale}
Cw_count2_b count2_b vss {0.15f*wire_scale}
Cw_bclk_local bclk_local vss {0.15f*wire_scale}
Cw_bclkn_local bclkn_local vss {0.15f*wire_scale}
Cw_bclk_b bclk_b vss {0.15f*wire_scale}
Cw_en_latch en_latch vss {0.15f*wire_scale}
Cw_disable disable vss {0.15f*wire_scale}
Cw_nor_p nor_p vss {0.15f*wire_scale}
Cw_shift_cp shift_cp vss {0.15f*wire_scale}
Cw_shift_cn shift_cn vss {0.15f*wire_scale}
Cw_even0 even0 vss {0.15f*wire_scale}
Cw_even1 even1 vss {0.15f*wire_scale}
Cw_even2 even2 vss {0.15f*wire_scale}
Cw_even3 even3 vss {0.15f*wire_scale}
Cw_even4 even4 vss {0.15f*wire_scale}
Cw_odd_retimed odd_retimed vss {0.15f*wire_scale}
Cw_odd0 odd0 vss {0.15f*wire_scale}
Cw_odd1 odd1 vss {0.15f*wire_scale}
Cw_odd2 odd2 vss {0.15f*wire_scale}
Cw_odd3 odd3 vss {0.15f*wire_scale}
.ends
