vdd vdd 0 {vdd}
vtap vtap_src 0 1.1
rtap vtap_src vtap 0.5
vload vload 0 {vload}
ibias_load vload ibias_load 100u

* reset and calibration clock
vrst rst_src 0 pwl(0 0 50n 0 50.03n {vdd})
rrst rst_src rst_n 50
vclk clk_src 0 pulse(0 {vdd} 60n 30p 30p 9.97n 20n)
rclk clk_src cal_clk 50
