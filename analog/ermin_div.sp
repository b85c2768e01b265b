* ermin_div: own transistor flip-flops, because the kit cells with their parasitics simulate about ten times slower

* divider flop on the rising edge, static slave, q high while rstb is low
.subckt ermin_div_count d q q_b cp cn rstb vdd vss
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

.subckt ermin_div ck rstb bclk vdd vss

* clock input
* The same buffers and flops as the divider inside ermin_deser, so both byte clocks count ck from the same release.
Nck_in_p ckn ck vdd vdd pmos_lvt l=20n nfin=4 $ matches the ck input of ermin_deser
Nck_in_n ckn ck vss vss nmos_lvt l=20n nfin=3 $ matches the ck input of ermin_deser
Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=3 $ drives both divider flops
Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=2 $ drives both divider flops

* divide by four
xcount1 count2_b count1 count1_b ckp ckn rstb vdd vss ermin_div_count
xcount2 count1 count2 count2_b ckp ckn rstb vdd vss ermin_div_count
Nbclk_p bclk_local count2 vdd vdd pmos_lvt l=20n nfin=2 $ matches the byte clock chain of ermin_deser
Nbclk_n bclk_local count2 vss vss nmos_lvt l=20n nfin=1 $ matches the byte clock chain of ermin_deser
Nbclkn_p bclkn_local bclk_local vdd vdd pmos_lvt l=20n nfin=3 $ matches the byte clock chain of ermin_deser
Nbclkn_n bclkn_local bclk_local vss vss nmos_lvt l=20n nfin=2 $ matches the byte clock chain of ermin_deser
Nbclk_out_p bclk bclkn_local vdd vdd pmos_lvt l=20n nfin=4 $ drives the gearbox
Nbclk_out_n bclk bclkn_local vss vss nmos_lvt l=20n nfin=3 $ drives the gearbox

* wire loads
Cw_ckn ckn vss {0.15f*wire_scale}
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_count1 count1 vss {0.15f*wire_scale}
Cw_count1_b count1_b vss {0.15f*wire_scale}
Cw_count2 count2 vss {0.15f*wire_scale}
Cw_count2_b count2_b vss {0.15f*wire_scale}
Cw_bclk_local bclk_local vss {0.15f*wire_scale}
Cw_bclkn_local bclkn_local vss {0.15f*wire_scale}
.ends
