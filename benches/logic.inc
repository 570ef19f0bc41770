* the control's buffers share the supply through a tie that measures their current
vtie vdda vddd 0

* the bench drives the clock node clk (clock_source.inc or clock_buffered.inc)

* reset through a kit buffer into the control, released at the bench's reset_time
vrst rst_source 0 pwl(0 0 {reset_time} 0 {reset_time + 5n} {vdd})
rrst rst_source rst_pin 1k
xbrst rst_n rst_pin vddd 0 sg13g2_buf_1

* comparator outputs into the synchroniser inputs
xbhi cmp_hi_d cmp_hi vddd 0 sg13g2_buf_1
xblo cmp_lo_d cmp_lo vddd 0 sg13g2_buf_1

aadc [clk rst_n cal cmp_hi_d cmp_lo_d] [d_clk d_rst_n d_cal d_hi d_lo] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
actl [d_clk d_rst_n d_cal d_hi d_lo]
+ [q_ch4 q_ch3 q_ch2 q_ch1 q_ch0 q_cl4 q_cl3 q_cl2 q_cl1 q_cl0 q_fe_rst q_req q_dir q_sat] null lc_ctrl
* Icarus cannot step back, so d_cosim cuts ngspice's step to reach an output that came more than
* its delay before the step's end, and a cut step that ngspice then shortened further stopped
* the ripple bench at ss with a time reversal (default delay of 1 ns). With 10 ns, far inside the
* 10 us clock period, the same run went through.
.model lc_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lc_ctrl_cosim.vvp"] delay=10n
adac [q_ch4 q_ch3 q_ch2 q_ch1 q_ch0 q_cl4 q_cl3 q_cl2 q_cl1 q_cl0 q_fe_rst q_req q_dir]
+ [a_ch4 a_ch3 a_ch2 a_ch1 a_ch0 a_cl4 a_cl3 a_cl2 a_cl1 a_cl0 a_fe_rst a_req a_dir] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* control outputs reach the front end through kit buffers
xbch0 ch0 a_ch0 vddd 0 sg13g2_buf_1
xbch1 ch1 a_ch1 vddd 0 sg13g2_buf_1
xbch2 ch2 a_ch2 vddd 0 sg13g2_buf_1
xbch3 ch3 a_ch3 vddd 0 sg13g2_buf_1
xbch4 ch4 a_ch4 vddd 0 sg13g2_buf_1
xbcl0 cl0 a_cl0 vddd 0 sg13g2_buf_1
xbcl1 cl1 a_cl1 vddd 0 sg13g2_buf_1
xbcl2 cl2 a_cl2 vddd 0 sg13g2_buf_1
xbcl3 cl3 a_cl3 vddd 0 sg13g2_buf_1
xbcl4 cl4 a_cl4 vddd 0 sg13g2_buf_1
xbfe fe_rst a_fe_rst vddd 0 sg13g2_buf_1
xbreq req a_req vddd 0 sg13g2_buf_1
xbdir dir a_dir vddd 0 sg13g2_buf_1

