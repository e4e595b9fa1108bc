* wide tone ramp to where the detector reaches its reference and the trip tap

.control
tran 1p $&tend 0 3p
let above = v(det) - v(xbias.vset)
meas tran tcross when above=0 rise=1 from=$&tknee
let locate = amp0 + (amp1 - amp0)*(tcross - tknee)/(tend - tknee)
echo "locate_amp_v = $&locate"
let abovetrip = v(det) - v(vtrip)
meas tran ttrip when abovetrip=0 rise=1 from=$&tknee
let trip = amp0 + (amp1 - amp0)*(ttrip - tknee)/(tend - tknee)
echo "trip_amp_v = $&trip"
.endc
