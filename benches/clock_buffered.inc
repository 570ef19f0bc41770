* the 100 kHz clock through a kit buffer on the supply, for the bench that powers up the chain from
* zero (idd), where the control sees its clock only as the supply comes up; rising (sampling)
* edge at 5 us
vclk clk_source 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_source clk_pin 1k
xbclk clk clk_pin vddd 0 sg13g2_buf_1
