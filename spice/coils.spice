* lumped coil models, the only passives of the cell that are not the kit's
* series R carries met5's tc1 of 3.5e-3/K about 27 C, so Q falls when hot

* centre-tapped tank coil: Ldiff = 2 x 1.6n x (1 + 0.5) = 4.8 nH, Q 10 at 1.22 GHz
.subckt ltank tp tn ct vss
l1 tp a 1.6n
r1 a ct 1.84 tc1=3.5e-3
l2 ct b 1.6n
r2 b tn 1.84 tc1=3.5e-3
k12 l1 l2 0.5

* substrate capacitance, half at each end
cp tp vss 50f
cn tn vss 50f
cc ct vss 25f
.ends ltank

* pa shunt coil: 7.2 nH, Q 8 at 2.44 GHz
.subckt lpa top bot vss
l1 top a 7.2n
r1 a bot 13.8 tc1=3.5e-3
ct top vss 35f
cb bot vss 35f
.ends lpa
