* ERMIN CTLE: two source-degenerated PMOS stages with resistive loads

.subckt ermin_ctle inp inn outp outn ib en cal vdd vss

* enable
Nen_p enb en vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, rvt for low leakage
Nen_n enb en vss vss nmos_rvt l=20n nfin=1 $ logic inverter, rvt for low leakage

* current mirror input
Nref ib gate vdd vdd pmos_lvt l=20n nfin=8 $ diode for the 50 uA reference, sets the tail unit
Npass_n ib en gate vss nmos_rvt l=20n nfin=2 $ closes the diode loop when enabled
Npass_p gate enb ib vdd pmos_rvt l=20n nfin=2 $ closes the diode loop when enabled
Noff gate en vdd vdd pmos_rvt l=20n nfin=2 $ parks every tail gate at vdd in LP

* calibration
* Cal turns the first stage off, so both loads pull o1p and o1n to ground and the second stage hands the
* samplers its own common mode through its own loads, as on data. Its pair then runs with little drain
* voltage, which lowers the output impedance below that on data.
Ncal_inv_p calb cal vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum size
Ncal_inv_n calb cal vss vss nmos_rvt l=20n nfin=1 $ static control, minimum size
Nlink_n gate calb gate1 vss nmos_lvt l=20n nfin=2 $ passes the mirror gate to the first stage, carries no current
Nlink_p gate1 cal gate vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate near vdd
Ncal_off gate1 calb vdd vdd pmos_rvt l=20n nfin=2 $ parks the first tails at vdd in cal

* first stage
* The input pairs have 96 fins so that their gate-source voltage leaves the tails in saturation at ss, 85 C,
* where 48 fins left 0.12 V and the tails lost the bias's extra current to fast passives.
Ntail1p s1p gate1 vdd vdd pmos_lvt l=20n nfin=64 $ eight times the diode
Ntail1n s1n gate1 vdd vdd pmos_lvt l=20n nfin=64 $ eight times the diode
Nin1p o1n inp s1p vdd pmos_slvt l=20n nfin=96 $ low gate-source voltage leaves the tail 0.17 V at ss, 85 C, fast passives
Nin1n o1p inn s1n vdd pmos_slvt l=20n nfin=96 $ matches Nin1p
* 550 ohm keeps the peaking at ff, -20 C within what the model's fit of one zero and three poles follows,
* and 400 fF gives the slow corners their boost back.
Rdeg1 s1p s1n {550*rscale}
Cdeg1 s1p s1n {400f*cscale}
Rload1p o1p vss {500*rscale}
Rload1n o1n vss {500*rscale}

* second stage
Ntail2p s2p cmfb vdd vdd pmos_lvt l=20n nfin=200 $ five times the cmfb diode, still delivers at ss with 0.18 V
Ntail2n s2n cmfb vdd vdd pmos_lvt l=20n nfin=200 $ matches Ntail2p
Nin2p outn o1p s2p vdd pmos_slvt l=20n nfin=96 $ same as the first stage
Nin2n outp o1n s2n vdd pmos_slvt l=20n nfin=96 $ matches Nin2p
Rdeg2 s2p s2n {550*rscale}
Cdeg2 s2p s2n {400f*cscale}
* The held common mode sets the tail current, so 600 ohm loads draw more of it than 700 ohm would and keep
* the large swing at ff, -20 C out of compression, where the model's linear eye ran 18% above the lane's.
Rload2p outp vss {600*rscale}
Rload2n outn vss {600*rscale}

* common-mode reference
* vref follows the supply at 5/14 of it, 0.25 V at 0.7 V, and the switch sits at the bottom where it has full drive.
Rref_top vdd vref {90k*rscale}
Rref_bottom vref ref_bottom {50k*rscale}
Nref_on ref_bottom en vss vss nmos_lvt l=20n nfin=4 $ about 1.3 kOhm when on, 3% of the bottom resistor

* common-mode feedback
* The second stage's output common mode sets its own tail current, so the samplers see 0.23 to 0.27 V
* whatever the process, temperature and passives. The amplifier drives a common-source stage rather than
* the tails, because its output then sits near its mirror diode's voltage and the mirror carries little
* systematic offset. Sensing through resistors keeps the large data swing from shifting the sensed level.
Rsense_p outp cm {20k*rscale}
Rsense_n outn cm {20k*rscale}
Namp_tail amp_tail gate vdd vdd pmos_lvt l=20n nfin=8 $ 50 uA, equal to the reference diode
Nsense amp cm amp_tail vdd pmos_slvt l=20n nfin=64 $ slvt for the 0.25 V input, 64 fins hold the mismatch to 10 mV rms
Nsense_ref mirror vref amp_tail vdd pmos_slvt l=20n nfin=64 $ matches Nsense
Nmirror_d mirror mirror vss vss nmos_lvt l=20n nfin=32 $ large for matching
Nmirror_o amp mirror vss vss nmos_lvt l=20n nfin=32 $ matches Nmirror_d
Ccomp amp vss {400f*cscale}
Ncs cmfb amp vss vss nmos_lvt l=20n nfin=32 $ pulls the tail diode's current, a fifth of a tail's
Ndiode cmfb cmfb vdd vdd pmos_lvt l=20n nfin=40 $ master of the second tails, its low impedance keeps 50 degrees of phase margin
Ncmfb_off cmfb en vdd vdd pmos_rvt l=20n nfin=2 $ parks the second tails at vdd in LP
Namp_off amp enb vss vss nmos_rvt l=20n nfin=1 $ holds the common-source stage off in LP

* wire loads
Cw_enb enb vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_calb calb vss {0.15f*wire_scale}
Cw_gate1 gate1 vss {0.15f*wire_scale}
Cw_s1p s1p vss {0.15f*wire_scale}
Cw_s1n s1n vss {0.15f*wire_scale}
Cw_o1p o1p vss {0.15f*wire_scale}
Cw_o1n o1n vss {0.15f*wire_scale}
Cw_s2p s2p vss {0.15f*wire_scale}
Cw_s2n s2n vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_ref_bottom ref_bottom vss {0.15f*wire_scale}
Cw_cm cm vss {0.15f*wire_scale}
Cw_amp_tail amp_tail vss {0.15f*wire_scale}
Cw_amp amp vss {0.15f*wire_scale}
Cw_mirror mirror vss {0.15f*wire_scale}
Cw_cmfb cmfb vss {0.15f*wire_scale}
.ends ermin_ctle
