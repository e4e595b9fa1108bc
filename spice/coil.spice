* coil: lumped model of the two stacked two-port coils, medium coil
* (A Low-Phase-Noise and Area-Efficient Quad-Core VCO Based on Stacked
* Two-Port Inductors, Section IV and Table 3)

.subckt coil_winding c1p c1n c2p c2n c3p c3n c4p c4n vdd

* coil a, ports of cores 1 and 2
* each arc is split at its midpoint, where the central trace lands
la1 c1p ta_1 25p
ra1 ta_1 ta 0.14775 tc1=3.53e-3
la2 ta ta_2 25p
ra2 ta_2 c2n 0.14775 tc1=3.53e-3
la3 c2p ba_1 25p
ra3 ba_1 ba 0.14775 tc1=3.53e-3
la4 ba ba_2 25p
ra4 ba_2 c1n 0.14775 tc1=3.53e-3

* central trace of coil a, fed from vdd at its midpoint
lac1 ta fa_1 23.85p
rac1 fa_1 vdd 0.6658 tc1=3.53e-3
lac2 vdd fa_2 23.85p
rac2 fa_2 ba 0.6658 tc1=3.53e-3

* coil b, stacked on coil a, core 3 over core 1 and core 4 over core 2
lb1 c3p tb_1 25p
rb1 tb_1 tb 0.14775 tc1=3.53e-3
lb2 tb tb_2 25p
rb2 tb_2 c4n 0.14775 tc1=3.53e-3
lb3 c4p bb_1 25p
rb3 bb_1 bb 0.14775 tc1=3.53e-3
lb4 bb bb_2 25p
rb4 bb_2 c3n 0.14775 tc1=3.53e-3

lbc1 tb fb_1 23.85p
rbc1 fb_1 vdd 0.6658 tc1=3.53e-3
lbc2 vdd fb_2 23.85p
rbc2 fb_2 bb 0.6658 tc1=3.53e-3

* halves of one arc
ka12 la1 la2 0.1427
ka34 la3 la4 0.1427
kb12 lb1 lb2 0.1427
kb34 lb3 lb4 0.1427

* stacked segments
ks1 la1 lb1 0.4787
ks2 la2 lb2 0.4787
ks3 la3 lb3 0.4787
ks4 la4 lb4 0.4787

* the central traces run in opposite directions on the two layers
kc1 lac1 lbc1 -0.5
kc2 lac2 lbc2 -0.5

* substrate eddy loop: no shield under the coil, so the common flux of
* mode 1 induces loss that modes 3 and 4 cancel
lsub sub_1 sub_2 100p
rsub sub_2 sub_1 12.02
kw1 la1 lsub 0.0659
kw2 la2 lsub 0.0659
kw3 la3 lsub 0.0659
kw4 la4 lsub 0.0659
kw5 lb1 lsub 0.0659
kw6 lb2 lsub 0.0659
kw7 lb3 lsub 0.0659
kw8 lb4 lsub 0.0659
rsubdc sub_1 vdd 1e6
.ends coil_winding

.subckt coil c1p c1n c2p c2n c3p c3n c4p c4n vdd vss
xwinding c1p c1n c2p c2n c3p c3n c4p c4n vdd coil_winding

* mode ties: like terminals are in phase in mode 1 only, so these carry
* no current there and load every other pattern
* 20 ohm keeps modes 3 and 4 below oscillation at -40 c with the tails at
* their start-up maximum
xts1p c1p c3p vss rppd w=10u l=0.6u
xts1n c1n c3n vss rppd w=10u l=0.6u
xts2p c2p c4p vss rppd w=10u l=0.6u
xts2n c2n c4n vss rppd w=10u l=0.6u

* ties across each coil load the (+ - + -) pattern, which the stacked
* ties cannot see
xta1p c1p c2p vss rppd w=10u l=0.6u
xta1n c1n c2n vss rppd w=10u l=0.6u
xtb1p c3p c4p vss rppd w=10u l=0.6u
xtb1n c3n c4n vss rppd w=10u l=0.6u
.ends coil
