ERMIN data CTLE: PRBS7 eye through the channel at 8 Gb/s
* Two PRBS7 periods from benches/prbs.py (seed 0x7F), 0 to 0.4 V open circuit behind 50 ohm,
* 41.7 ps linear ramps for 25 ps between 20 and 80 %.

Vsup vdd 0 {vdd}
Vsupb vddb 0 {vdd}
Ven en 0 {vdd}
* Relative paths start from the run folder, build/dev/<deck>_<corner>.
Rtxp srcp txp 50
Rtxn srcn txn 50
xchannel txp txn padp padn ermin_channel

xbias en ib ib1 ib2 vddb 0 ermin_bias
xterm padp padn en vdd 0 ermin_term
xctle padp padn outp outn ib en 0 vdd 0 ermin_ctle
* other bias outputs
Rib1 vddb ib1 5k
Rib2 vddb ib2 5k
* four sampler inputs at 1.5 fF and their wire
Cloadp outp 0 6.6f
Cloadn outn 0 6.6f

Vtxp srcp 0 pwl(
+ 0.00p 0 750.00p 0 791.67p 0.4 875.00p 0.4 916.67p 0 1500.00p 0 1541.67p 0.4 1750.00p 0.4
+ 1791.67p 0 2250.00p 0 2291.67p 0.4 2375.00p 0.4 2416.67p 0 2500.00p 0 2541.67p 0.4 2625.00p 0.4
+ 2666.67p 0 3000.00p 0 3041.67p 0.4 3500.00p 0.4 3541.67p 0 3750.00p 0 3791.67p 0.4 3875.00p 0.4
+ 3916.67p 0 4250.00p 0 4291.67p 0.4 4375.00p 0.4 4416.67p 0 4500.00p 0 4541.67p 0.4 4750.00p 0.4
+ 4791.67p 0 5000.00p 0 5041.67p 0.4 5375.00p 0.4 5416.67p 0 5500.00p 0 5541.67p 0.4 5625.00p 0.4
+ 5666.67p 0 5750.00p 0 5791.67p 0.4 5875.00p 0.4 5916.67p 0 6125.00p 0 6166.67p 0.4 6750.00p 0.4
+ 6791.67p 0 6875.00p 0 6916.67p 0.4 7000.00p 0.4 7041.67p 0 7500.00p 0 7541.67p 0.4 7875.00p 0.4
+ 7916.67p 0 8250.00p 0 8291.67p 0.4 8375.00p 0.4 8416.67p 0 8625.00p 0 8666.67p 0.4 8750.00p 0.4
+ 8791.67p 0 9000.00p 0 9041.67p 0.4 9250.00p 0.4 9291.67p 0 9375.00p 0 9416.67p 0.4 9625.00p 0.4
+ 9666.67p 0 9750.00p 0 9791.67p 0.4 9875.00p 0.4 9916.67p 0 10000.00p 0 10041.67p 0.4 10250.00p 0.4
+ 10291.67p 0 10375.00p 0 10416.67p 0.4 10875.00p 0.4 10916.67p 0 11000.00p 0 11041.67p 0.4
+ 11250.00p 0.4 11291.67p 0 11625.00p 0 11666.67p 0.4 11875.00p 0.4 11916.67p 0 12000.00p 0
+ 12041.67p 0.4 12125.00p 0.4 12166.67p 0 12375.00p 0 12416.67p 0.4 12500.00p 0.4 12541.67p 0
+ 12625.00p 0 12666.67p 0.4 13000.00p 0.4 13041.67p 0 13125.00p 0 13166.67p 0.4 13500.00p 0.4
+ 13541.67p 0 13750.00p 0 13791.67p 0.4 14000.00p 0.4 14041.67p 0 14250.00p 0 14291.67p 0.4
+ 14375.00p 0.4 14416.67p 0 14500.00p 0 14541.67p 0.4 14625.00p 0.4 14666.67p 0 14750.00p 0
+ 14791.67p 0.4 14875.00p 0.4 14916.67p 0 15000.00p 0 15041.67p 0.4 15875.00p 0.4 15916.67p 0
+ 16625.00p 0 16666.67p 0.4 16750.00p 0.4 16791.67p 0 17375.00p 0 17416.67p 0.4 17625.00p 0.4
+ 17666.67p 0 18125.00p 0 18166.67p 0.4 18250.00p 0.4 18291.67p 0 18375.00p 0 18416.67p 0.4
+ 18500.00p 0.4 18541.67p 0 18875.00p 0 18916.67p 0.4 19375.00p 0.4 19416.67p 0 19625.00p 0
+ 19666.67p 0.4 19750.00p 0.4 19791.67p 0 20125.00p 0 20166.67p 0.4 20250.00p 0.4 20291.67p 0
+ 20375.00p 0 20416.67p 0.4 20625.00p 0.4 20666.67p 0 20875.00p 0 20916.67p 0.4 21250.00p 0.4
+ 21291.67p 0 21375.00p 0 21416.67p 0.4 21500.00p 0.4 21541.67p 0 21625.00p 0 21666.67p 0.4
+ 21750.00p 0.4 21791.67p 0 22000.00p 0 22041.67p 0.4 22625.00p 0.4 22666.67p 0 22750.00p 0
+ 22791.67p 0.4 22875.00p 0.4 22916.67p 0 23375.00p 0 23416.67p 0.4 23750.00p 0.4 23791.67p 0
+ 24125.00p 0 24166.67p 0.4 24250.00p 0.4 24291.67p 0 24500.00p 0 24541.67p 0.4 24625.00p 0.4
+ 24666.67p 0 24875.00p 0 24916.67p 0.4 25125.00p 0.4 25166.67p 0 25250.00p 0 25291.67p 0.4
+ 25500.00p 0.4 25541.67p 0 25625.00p 0 25666.67p 0.4 25750.00p 0.4 25791.67p 0 25875.00p 0
+ 25916.67p 0.4 26125.00p 0.4 26166.67p 0 26250.00p 0 26291.67p 0.4 26750.00p 0.4 26791.67p 0
+ 26875.00p 0 26916.67p 0.4 27125.00p 0.4 27166.67p 0 27500.00p 0 27541.67p 0.4 27750.00p 0.4
+ 27791.67p 0 27875.00p 0 27916.67p 0.4 28000.00p 0.4 28041.67p 0 28250.00p 0 28291.67p 0.4
+ 28375.00p 0.4 28416.67p 0 28500.00p 0 28541.67p 0.4 28875.00p 0.4 28916.67p 0 29000.00p 0
+ 29041.67p 0.4 29375.00p 0.4 29416.67p 0 29625.00p 0 29666.67p 0.4 29875.00p 0.4 29916.67p 0
+ 30125.00p 0 30166.67p 0.4 30250.00p 0.4 30291.67p 0 30375.00p 0 30416.67p 0.4 30500.00p 0.4
+ 30541.67p 0 30625.00p 0 30666.67p 0.4 30750.00p 0.4 30791.67p 0 30875.00p 0 30916.67p 0.4)
Vtxn srcn 0 pwl(
+ 0.00p 0.4 750.00p 0.4 791.67p 0 875.00p 0 916.67p 0.4 1500.00p 0.4 1541.67p 0 1750.00p 0
+ 1791.67p 0.4 2250.00p 0.4 2291.67p 0 2375.00p 0 2416.67p 0.4 2500.00p 0.4 2541.67p 0 2625.00p 0
+ 2666.67p 0.4 3000.00p 0.4 3041.67p 0 3500.00p 0 3541.67p 0.4 3750.00p 0.4 3791.67p 0 3875.00p 0
+ 3916.67p 0.4 4250.00p 0.4 4291.67p 0 4375.00p 0 4416.67p 0.4 4500.00p 0.4 4541.67p 0 4750.00p 0
+ 4791.67p 0.4 5000.00p 0.4 5041.67p 0 5375.00p 0 5416.67p 0.4 5500.00p 0.4 5541.67p 0 5625.00p 0
+ 5666.67p 0.4 5750.00p 0.4 5791.67p 0 5875.00p 0 5916.67p 0.4 6125.00p 0.4 6166.67p 0 6750.00p 0
+ 6791.67p 0.4 6875.00p 0.4 6916.67p 0 7000.00p 0 7041.67p 0.4 7500.00p 0.4 7541.67p 0 7875.00p 0
+ 7916.67p 0.4 8250.00p 0.4 8291.67p 0 8375.00p 0 8416.67p 0.4 8625.00p 0.4 8666.67p 0 8750.00p 0
+ 8791.67p 0.4 9000.00p 0.4 9041.67p 0 9250.00p 0 9291.67p 0.4 9375.00p 0.4 9416.67p 0 9625.00p 0
+ 9666.67p 0.4 9750.00p 0.4 9791.67p 0 9875.00p 0 9916.67p 0.4 10000.00p 0.4 10041.67p 0 10250.00p 0
+ 10291.67p 0.4 10375.00p 0.4 10416.67p 0 10875.00p 0 10916.67p 0.4 11000.00p 0.4 11041.67p 0
+ 11250.00p 0 11291.67p 0.4 11625.00p 0.4 11666.67p 0 11875.00p 0 11916.67p 0.4 12000.00p 0.4
+ 12041.67p 0 12125.00p 0 12166.67p 0.4 12375.00p 0.4 12416.67p 0 12500.00p 0 12541.67p 0.4
+ 12625.00p 0.4 12666.67p 0 13000.00p 0 13041.67p 0.4 13125.00p 0.4 13166.67p 0 13500.00p 0
+ 13541.67p 0.4 13750.00p 0.4 13791.67p 0 14000.00p 0 14041.67p 0.4 14250.00p 0.4 14291.67p 0
+ 14375.00p 0 14416.67p 0.4 14500.00p 0.4 14541.67p 0 14625.00p 0 14666.67p 0.4 14750.00p 0.4
+ 14791.67p 0 14875.00p 0 14916.67p 0.4 15000.00p 0.4 15041.67p 0 15875.00p 0 15916.67p 0.4
+ 16625.00p 0.4 16666.67p 0 16750.00p 0 16791.67p 0.4 17375.00p 0.4 17416.67p 0 17625.00p 0
+ 17666.67p 0.4 18125.00p 0.4 18166.67p 0 18250.00p 0 18291.67p 0.4 18375.00p 0.4 18416.67p 0
+ 18500.00p 0 18541.67p 0.4 18875.00p 0.4 18916.67p 0 19375.00p 0 19416.67p 0.4 19625.00p 0.4
+ 19666.67p 0 19750.00p 0 19791.67p 0.4 20125.00p 0.4 20166.67p 0 20250.00p 0 20291.67p 0.4
+ 20375.00p 0.4 20416.67p 0 20625.00p 0 20666.67p 0.4 20875.00p 0.4 20916.67p 0 21250.00p 0
+ 21291.67p 0.4 21375.00p 0.4 21416.67p 0 21500.00p 0 21541.67p 0.4 21625.00p 0.4 21666.67p 0
+ 21750.00p 0 21791.67p 0.4 22000.00p 0.4 22041.67p 0 22625.00p 0 22666.67p 0.4 22750.00p 0.4
+ 22791.67p 0 22875.00p 0 22916.67p 0.4 23375.00p 0.4 23416.67p 0 23750.00p 0 23791.67p 0.4
+ 24125.00p 0.4 24166.67p 0 24250.00p 0 24291.67p 0.4 24500.00p 0.4 24541.67p 0 24625.00p 0
+ 24666.67p 0.4 24875.00p 0.4 24916.67p 0 25125.00p 0 25166.67p 0.4 25250.00p 0.4 25291.67p 0
+ 25500.00p 0 25541.67p 0.4 25625.00p 0.4 25666.67p 0 25750.00p 0 25791.67p 0.4 25875.00p 0.4
+ 25916.67p 0 26125.00p 0 26166.67p 0.4 26250.00p 0.4 26291.67p 0 26750.00p 0 26791.67p 0.4
+ 26875.00p 0.4 26916.67p 0 27125.00p 0 27166.67p 0.4 27500.00p 0.4 27541.67p 0 27750.00p 0
+ 27791.67p 0.4 27875.00p 0.4 27916.67p 0 28000.00p 0 28041.67p 0.4 28250.00p 0.4 28291.67p 0
+ 28375.00p 0 28416.67p 0.4 28500.00p 0.4 28541.67p 0 28875.00p 0 28916.67p 0.4 29000.00p 0.4
+ 29041.67p 0 29375.00p 0 29416.67p 0.4 29625.00p 0.4 29666.67p 0 29875.00p 0 29916.67p 0.4
+ 30125.00p 0.4 30166.67p 0 30250.00p 0 30291.67p 0.4 30375.00p 0.4 30416.67p 0 30500.00p 0
+ 30541.67p 0.4 30625.00p 0.4 30666.67p 0 30750.00p 0 30791.67p 0.4 30875.00p 0.4 30916.67p 0)

.control
tran 1p 21n 0 2p
meas tran supply_ua avg i(Vsup) from=4n to=21n
let supply_ua = -1e6*supply_ua
let vcm = (v(outp) + v(outn))/2
meas tran out_cm avg vcm from=4n to=21n
print supply_ua out_cm
set wr_singlescale
set wr_vecnames
wrdata ctle_eye_out.txt v(outp,outn)
shell python3 ../../../benches/blocks/ctle_eye.py ctle_eye_out.txt
.endc
.end
