* tileclock frequency against supply, band 1, VC 0.8 V
.include ip/tileclock_ring.spice

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvc vc_source 0 0.8
rvc vc_source vc 10k
vband0 band0_source 0 {vdd}
rband0 band0_source band0 1k
rband1 band1 0 1k
venable enable 0 pulse(0 {vdd} 1n 100p 100p 1 2)
xenable enable 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
xring vc band0 band1 ring_en s3p s3n vdd 0 tileclock_ring
xd2s s3p s3n ring_en clk vdd 0 tileclock_d2s
xload clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
cwire clk 0 5f

.control
save clk

* the corner's own supply, then the three points of the range
tran 10p 150n 0 10p
meas tran pc trig v(clk) val=0.9 rise=1 td=60n targ v(clk) val=0.9 rise=5 td=60n
let fc = 4/pc/1e6
echo "f_corner_mhz = $&fc"
destroy all
alter vsupply = 1.62
alter vband0 = 1.62
alter venable pulse = [ 0 1.62 1n 100p 100p 1 2 ]
tran 10p 150n 0 10p
meas tran p0 trig v(clk) val=0.81 rise=1 td=60n targ v(clk) val=0.81 rise=5 td=60n
let f0 = 4/p0/1e6
set freq0 = "$&f0"
destroy all
alter vsupply = 1.8
alter vband0 = 1.8
alter venable pulse = [ 0 1.8 1n 100p 100p 1 2 ]
tran 10p 150n 0 10p
meas tran p1 trig v(clk) val=0.9 rise=1 td=60n targ v(clk) val=0.9 rise=5 td=60n
let f1 = 4/p1/1e6
set freq1 = "$&f1"
destroy all
alter vsupply = 1.98
alter vband0 = 1.98
alter venable pulse = [ 0 1.98 1n 100p 100p 1 2 ]
tran 10p 150n 0 10p
meas tran p2 trig v(clk) val=0.99 rise=1 td=60n targ v(clk) val=0.99 rise=5 td=60n
let f2 = 4/p2/1e6
set freq2 = "$&f2"
destroy all
echo "f_1v62_mhz = $freq0"
echo "f_1v80_mhz = $freq1"
echo "f_1v98_mhz = $freq2"
let fs = vector(3)
let fs[0] = $freq0
let fs[1] = $freq1
let fs[2] = $freq2
let shift = 100*(vecmax(fs) - vecmin(fs))/fs[1]
echo "shift_pct = $&shift"
rusage time
.endc
.end
