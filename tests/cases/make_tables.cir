* ngspice tables read by tests/test_measure.py
* run in tests/cases with ngspice -b make_tables.cir
va a 0 sin(0.6 0.3 0.9e9 0 0 0)
vb b 0 sin(0.6 0.3 0.9e9 0 0 180)
ra a 0 10k
rb b 0 10k
* high time at half swing is 394.44 ps plus half of each edge, 40 percent of the period
vclk clk 0 pulse(0 1.2 0.2e-9 50e-12 50e-12 394.44e-12 1.11111e-9)
rclk clk 0 10k
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 30e-12 7.8e-9 0 30e-12
wrdata sine_wrdata.txt v(a) v(b)
wrdata clock_wrdata.txt v(clk)
* without singlescale every vector gets its own time column
unset wr_singlescale
tran 100e-12 1e-9 0 100e-12
wrdata no_singlescale_wrdata.txt v(a) v(b)
.endc
.end
