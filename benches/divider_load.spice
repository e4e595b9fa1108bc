* divider_load

.subckt divider_load inp inn vload vss

* wire
xwirep inp vss cap_cmim w=3.6u l=3.6u
xwiren inn vss cap_cmim w=3.6u l=3.6u

* coupling
xccp inp bp cap_cmim w=8.11u l=8.11u
xccn inn bn cap_cmim w=8.11u l=8.11u

* base bias
xrtop vload bias vss rppd w=0.5u l=5.56u b=0
xrbot bias vss vss rppd w=0.5u l=28.9u b=0
xcbias bias vss cap_cmim w=20u l=20u
xrbp bias bp vss rppd w=1u l=7.47u b=0
xrbn bias bn vss rppd w=1u l=7.47u b=0

* clock pair
xqp cn bp tail vss npn13G2 Nx=2
xqn cp bn tail vss npn13G2 Nx=2
xrcp vload cp vss rppd w=2u l=1.27u b=0
xrcn vload cn vss rppd w=2u l=1.27u b=0

* tail
* note that with the bases at 0.9 V the tail has less than 0.1 V across it when idle
* at 27 C and below, so it sits in triode and carries 0.4 to 0.8 mA until clocked.
xrref vload ref vss rppd w=0.5u l=25u b=0
xdiode ref ref vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xtail tail ref vss vss sg13_lv_nmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

.ends divider_load
