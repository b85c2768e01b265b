* ERMIN clock receiver: PMOS differential pair and inverters from the clock CTLE to CMOS ck and ckb

.subckt ermin_clkrx inp inn ib en ck ckb vdd vss

* enable
Nen_p enb en vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, rvt for low leakage
Nen_n enb en vss vss nmos_rvt l=20n nfin=1 $ logic inverter, rvt for low leakage

* current mirror input
Nref ib gate vdd vdd pmos_lvt l=20n nfin=8 $ diode for the 50 uA reference, same unit as the CTLE mirror
Npass_n ib en gate vss nmos_rvt l=20n nfin=2 $ closes the diode loop when enabled
Npass_p gate enb ib vdd pmos_rvt l=20n nfin=2 $ closes the diode loop when enabled
Noff gate en vdd vdd pmos_rvt l=20n nfin=2 $ parks the tail gate at vdd in LP

* input pair
Ntail tail gate vdd vdd pmos_lvt l=20n nfin=128 $ sixteen times the diode
Nin_p amplifiedn inp tail vdd pmos_slvt l=20n nfin=64 $ 64 fins keep the gate-source voltage low, so the tail holds its current at 0.3 V input
Nin_n amplifiedp inn tail vdd pmos_slvt l=20n nfin=64 $ matches Nin_p
Rload_p amplifiedp vss {1300*rscale}
Rload_n amplifiedn vss {1300*rscale}

* slicers
* The slicers are AC coupled and biased at their own threshold through the feedback resistors, so the
* amplifier common mode, which moves with the input common mode, does not reach the duty cycle. Each
* phase has its own slicer from one side of the amplifier, so ck and ckb rise a half period apart.
Ccouple_p amplifiedp slicein_p {40f*cscale}
Ccouple_n amplifiedn slicein_n {40f*cscale}
Rfeed_p slicein_p slicedn {20k*rscale}
Rfeed_n slicein_n slicedp {20k*rscale}
Nslice_pp slicedn slicein_p slice_top vdd pmos_slvt l=20n nfin=4 $ self-biased gain stage
Nslice_pn slicedn slicein_p slice_bottom vss nmos_slvt l=20n nfin=4 $ self-biased gain stage
Nslice_np slicedp slicein_n slice_top vdd pmos_slvt l=20n nfin=4 $ matches Nslice_pp
Nslice_nn slicedp slicein_n slice_bottom vss nmos_slvt l=20n nfin=4 $ matches Nslice_pn
Nslice_on_p slice_top enb vdd vdd pmos_rvt l=20n nfin=8 $ slicer supply, off in LP
Nslice_on_n slice_bottom en vss vss nmos_rvt l=20n nfin=8 $ slicer ground, off in LP
Nrest_p slicedn en vdd vdd pmos_rvt l=20n nfin=1 $ holds ck low in LP
Nrest_n slicedp en vdd vdd pmos_rvt l=20n nfin=1 $ holds ckb low in LP

* A weak cross-coupled pair on the slicer supply holds the two phases complementary.
Nlatch_p slicedn slicedp slice_top vdd pmos_lvt l=20n nfin=1 $ weak, loses to a slicer
Nlatch_n slicedn slicedp slice_bottom vss nmos_lvt l=20n nfin=1 $ weak, loses to a slicer
Nlatch_pb slicedp slicedn slice_top vdd pmos_lvt l=20n nfin=1 $ matches Nlatch_p
Nlatch_nb slicedp slicedn slice_bottom vss nmos_lvt l=20n nfin=1 $ matches Nlatch_n

* output drivers
Ndrive_pp ck slicedn vdd vdd pmos_lvt l=20n nfin=6 $ drives the clock gate inputs
Ndrive_pn ck slicedn vss vss nmos_lvt l=20n nfin=5 $ drives the clock gate inputs
Ndrive_np ckb slicedp vdd vdd pmos_lvt l=20n nfin=6 $ matches Ndrive_pp
Ndrive_nn ckb slicedp vss vss nmos_lvt l=20n nfin=5 $ matches Ndrive_pn

* wire loads
Cw_enb enb vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_amplifiedp amplifiedp vss {0.15f*wire_scale}
Cw_amplifiedn amplifiedn vss {0.15f*wire_scale}
Cw_slicedp slicedp vss {0.15f*wire_scale}
Cw_slicedn slicedn vss {0.15f*wire_scale}
Cw_slicein_p slicein_p vss {0.15f*wire_scale}
Cw_slicein_n slicein_n vss {0.15f*wire_scale}
Cw_slice_top slice_top vss {0.15f*wire_scale}
Cw_slice_bottom slice_bottom vss {0.15f*wire_scale}
.ends ermin_clkrx
