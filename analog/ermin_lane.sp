* ERMIN receive lane: one data lane and the clock lane

.subckt ermin_lane
+ dp dn cp cn
+ bias_en ctle_en clkctle_en clkrx_en clkterm_en term_en gate_en dtap_en etap_en ddes_en edes_en div_rstb cal
+ coded9 coded8 coded7 coded6 coded5 coded4 coded3 coded2 coded1 coded0
+ codee8 codee7 codee6 codee5 codee4 codee3 codee2 codee1 codee0
+ dskd5 dskd4 dskd3 dskd2 dskd1 dskd0
+ dske5 dske4 dske3 dske2 dske1 dske0
+ trde4 trde3 trde2 trde1 trde0
+ trdo4 trdo3 trdo2 trdo1 trdo0
+ tree4 tree3 tree2 tree1 tree0
+ treo4 treo3 treo2 treo1 treo0
+ ptde4 ptde3 ptde2 ptde1 ptde0
+ ptdo4 ptdo3 ptdo2 ptdo1 ptdo0
+ ptee4 ptee3 ptee2 ptee1 ptee0
+ pteo4 pteo3 pteo2 pteo1 pteo0
+ d7 d6 d5 d4 d3 d2 d1 d0
+ e7 e6 e5 e4 e3 e2 e1 e0
+ bclk bclke vdd vss

* bias
xbias bias_en ibd ibc ibr vdd vss ermin_bias

* data lane front end
xtermd dp dn term_en vdd vss ermin_term
xctled dp dn sp sn ibd ctle_en cal vdd vss ermin_ctle

* clock lane front end
xtermc cp cn clkterm_en vdd vss ermin_term
xctlec cp cn ckcp ckcn ibc clkctle_en vss vdd vss ermin_ctle
xclkrx ckcp ckcn ibr clkrx_en ck ckb vdd vss ermin_clkrx
xgate ck ckb gate_en gck gckb vdd vss ermin_clkgate

* delay line, tap gates and deskew
xdelay gck gckb coded9 coded8 coded7 coded6 coded5 coded4 coded3 coded2 coded1 coded0 codee8 codee7 codee6 codee5 codee4 codee3 codee2 codee1 codee0 ckd0 ckdb0 cke0 ckeb0 vdd vss ermin_delayline

* A tap gate closes while the clock runs but the logic reopens it only in STOP, behind the closed main gate
* and with div_rstb held, so the edge DESER always starts on the same bit as the data DESER. Both taps carry
* the same gate, so they stay equally loaded.
xdgate ckd0 ckdb0 dtap_en ckd1 ckdb1 vdd vss ermin_clkgate
xegate cke0 ckeb0 etap_en cke1 ckeb1 vdd vss ermin_clkgate
xdskd ckd1 ckdb1 dskd5 dskd4 dskd3 dskd2 dskd1 dskd0 ptde4 ptde3 ptde2 ptde1 ptde0 ptdo4 ptdo3 ptdo2 ptdo1 ptdo0 ckd ckdb vdd vss ermin_deskew
xdske cke1 ckeb1 dske5 dske4 dske3 dske2 dske1 dske0 ptee4 ptee3 ptee2 ptee1 ptee0 pteo4 pteo3 pteo2 pteo1 pteo0 cke ckeb vdd vss ermin_deskew

* samplers
xsde sp sn ckd trde4 trde3 trde2 trde1 trde0 qde qdeb vdd vss ermin_sampler
xsdo sp sn ckdb trdo4 trdo3 trdo2 trdo1 trdo0 qdo qdob vdd vss ermin_sampler
xsee sp sn cke tree4 tree3 tree2 tree1 tree0 qee qeeb vdd vss ermin_sampler
xseo sp sn ckeb treo4 treo3 treo2 treo1 treo0 qeo qeob vdd vss ermin_sampler

* deserialisers and byte clock
xdesd qde qdo ckd ckdb div_rstb ddes_en d7 d6 d5 d4 d3 d2 d1 d0 bclkd vdd vss ermin_deser
xdese qee qeo cke ckeb div_rstb edes_en e7 e6 e5 e4 e3 e2 e1 e0 bclke vdd vss ermin_deser
xdiv ckd div_rstb bclk vdd vss ermin_div

* ckdb load
* The divider's input inverter loads ckd alone, so ckdb gets the same inverter to keep the even and odd
* samplers half a period apart.
Nckdb_dummy_p ckdb_dummy ckdb vdd vdd pmos_lvt l=20n nfin=4 $ matches the divider's ck input
Nckdb_dummy_n ckdb_dummy ckdb vss vss nmos_lvt l=20n nfin=3 $ matches the divider's ck input

* wire loads
cw_sp sp vss {0.15f*wire_scale}
cw_sn sn vss {0.15f*wire_scale}
cw_ckcp ckcp vss {0.15f*wire_scale}
cw_ckcn ckcn vss {0.15f*wire_scale}
cw_ibd ibd vss {0.15f*wire_scale}
cw_ibc ibc vss {0.15f*wire_scale}
cw_ibr ibr vss {0.15f*wire_scale}
cw_ck ck vss {0.15f*wire_scale}
cw_ckb ckb vss {0.15f*wire_scale}
cw_gck gck vss {0.15f*wire_scale}
cw_gckb gckb vss {0.15f*wire_scale}
cw_ckd0 ckd0 vss {0.15f*wire_scale}
cw_ckdb0 ckdb0 vss {0.15f*wire_scale}
cw_cke0 cke0 vss {0.15f*wire_scale}
cw_ckeb0 ckeb0 vss {0.15f*wire_scale}
cw_ckd1 ckd1 vss {0.15f*wire_scale}
cw_ckdb1 ckdb1 vss {0.15f*wire_scale}
cw_cke1 cke1 vss {0.15f*wire_scale}
cw_ckeb1 ckeb1 vss {0.15f*wire_scale}
cw_ckd ckd vss {0.15f*wire_scale}
cw_ckdb ckdb vss {0.15f*wire_scale}
cw_cke cke vss {0.15f*wire_scale}
cw_ckeb ckeb vss {0.15f*wire_scale}
cw_qde qde vss {0.15f*wire_scale}
cw_qdeb qdeb vss {0.15f*wire_scale}
cw_qdo qdo vss {0.15f*wire_scale}
cw_qdob qdob vss {0.15f*wire_scale}
cw_qee qee vss {0.15f*wire_scale}
cw_qeeb qeeb vss {0.15f*wire_scale}
cw_qeo qeo vss {0.15f*wire_scale}
cw_qeob qeob vss {0.15f*wire_scale}
cw_bclkd bclkd vss {0.15f*wire_scale}
cw_bclke bclke vss {0.15f*wire_scale}
cw_ckdb_dummy ckdb_dummy vss {0.15f*wire_scale}
.ends ermin_lane
