* detector, comparator and bias on a tone, shared by the detector and model benches

* enable and charge through the kit's buffers, charge falling once the bias
* has settled
ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1
vch chs 0 pwl(0 0 1n 0 1.06n {vdd} 7n {vdd} 7.06n 0)
rch chs cha 200
xch charge cha vdrv 0 sg13g2_buf_1

* detector, comparator and bias as in tutqo_analog
xbias vdd 0 en charge ibias det dref vtrip vbb vbn e1 e2 e3 e4 band0 band1 tutqo_bias
xdet vdd 0 en c1p c1n c2p c2n c3p c3n c4p c4n vbn det dref tutqo_det
xcmp vdd 0 en charge det vtrip vbn ready tutqo_cmp
xwdet det 0 cap_cmim w=2.6u l=2.6u
xwdref dref 0 cap_cmim w=2.6u l=2.6u
xwtrip vtrip 0 cap_cmim w=2.6u l=2.6u
xwvbn vbn 0 cap_cmim w=3.6u l=3.6u
xwvbb vbb 0 cap_cmim w=3.6u l=3.6u
xwcharge charge 0 cap_cmim w=2.6u l=2.6u
xwready ready 0 cap_cmim w=2.6u l=2.6u

* the loop is open here, so the tail gate line runs to a rail; 2k to vdd
* keeps each tail under 0.6 ma with its drain above vss
xte1 vdd e1 0 rppd w=1u l=7.4u
xte2 vdd e2 0 rppd w=1u l=7.4u
xte3 vdd e3 0 rppd w=1u l=7.4u
xte4 vdd e4 0 rppd w=1u l=7.4u

* tone around the collectors' dc, vdd less the coil feed's 4 mv, each tap
* through 58 ohm of rppd like the tank at resonance; amp is the tone's
* amplitude a side, amp0 until tramp, then two straight segments to ampk at
* tknee and amp1 at tend
.param freq=19.125e9 common={vdd-4m}
.param amp0=0.1 ampk=0.1 amp1=0.45 tramp=4n tknee=5n tend=15n
.csparam amp0={amp0} amp1={amp1} tknee={tknee} tend={tend}
.func amp(t) {amp0 + (ampk-amp0)*min(1, max(0, (t-tramp)/(tknee-tramp)))
+ + (amp1-ampk)*min(1, max(0, (t-tknee)/(tend-tknee)))}
btp tonep 0 v = {common} + amp(time)*sin(2*pi*{freq}*time)
btn tonen 0 v = {common} - amp(time)*sin(2*pi*{freq}*time)
xs1p tonep c1p 0 rppd w=10u l=2u
xs1n tonen c1n 0 rppd w=10u l=2u
xs2p tonep c2p 0 rppd w=10u l=2u
xs2n tonen c2n 0 rppd w=10u l=2u
xs3p tonep c3p 0 rppd w=10u l=2u
xs3n tonen c3n 0 rppd w=10u l=2u
xs4p tonep c4p 0 rppd w=10u l=2u
xs4n tonen c4n 0 rppd w=10u l=2u
