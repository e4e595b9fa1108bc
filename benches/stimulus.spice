* shared bench stimulus
* each deck sets vt, code0, code1, clkon, ib, tstep, vstep and istep before it
* includes this file; tstep is when vdd scales by vstep and ibias by istep

* supplies: the macro, the bench drivers and the next stage apart
vdd vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep+0.1n} {vdd*vstep})
vdrv vdrv 0 {vdd}
vload vload 0 1.08

* 500 mhz clock through the kit's buffer
vclk clks 0 pulse(0 {clkon*vdd} 0.3n 60p 60p 0.94n 2n)
rclk clks clka 200
xclk clk clka vdrv 0 sg13g2_buf_1

* bias current, tuning voltage and band code
iib 0 ibias pwl(0 {ib} {tstep} {ib} {tstep+0.1n} {ib*istep})
vvt vts 0 dc {vt} ac 1
rvt vts vtune 1k
cvt vtune 0 1p
vb0 b0s 0 {code0*vdd}
rb0 b0s band0 1k
vb1 b1s 0 {code1*vdd}
rb1 b1s band1 1k
