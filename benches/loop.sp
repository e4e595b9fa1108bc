* loop: amplitude loop of the settled macro, ibias stepped up by 10%
.include spice/tutqo.spice
.include benches/divider_load.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vload vload 0 1.08

vclk clks 0 pulse(0 {vdd} 0.3n 60p 60p 0.94n 2n)
rclk clks clka 200
xclk clk clka vdrv 0 sg13g2_buf_1
ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

* the step comes once the macro has settled
iib 0 ibias pwl(0 100u 24n 100u 24.1n 110u)
vvt vts 0 0.55
rvt vts vtune 1k
cvt vtune 0 1p
vb0 b0s 0 0
rb0 b0s band0 1k
vb1 b1s 0 0
rb1 b1s band1 1k

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

vkick kick 0 pwl(0 0 9n 0 9.005n 1 9.025n 1 9.03n 0)
gk1 c1n c1p kick 0 2m
gk2 c2n c2p kick 0 2m
gk3 c3n c3p kick 0 2m
gk4 c4n c4p kick 0 2m

.control
save v(xdut.xanalog.det) v(xdut.xanalog.dref) v(xdut.xanalog.xbias.vg)
* trapezoidal, as in the lock bench
option method=trap
tran 1p 36n 0 2p
let dd = v(xdut.xanalog.det)-v(xdut.xanalog.dref)

* detector output averaged over half-nanosecond windows, which removes
* the 19 ghz ripple and keeps the loop's own response; the last window
* is the final value itself, so a response with no overshoot reads 0
meas tran before avg dd from=22n to=24n
meas tran after avg dd from=34n to=36n
let peak = before
let count = 0
while count lt 24
  let start = 24e-9 + count*0.5e-9
  let stop = start + 0.5e-9
  meas tran window avg dd from=$&start to=$&stop
  if window gt peak
    let peak = window
  end
  let count = count + 1
end
let overshoot_pct = 100*(peak - after)/(after - before)
let step_mv = (after - before)*1e3
let det_mv = after*1e3
echo "overshoot_pct = $&overshoot_pct"
echo "step_mv = $&step_mv"
echo "det_settled_mv = $&det_mv"
.endc
.end
