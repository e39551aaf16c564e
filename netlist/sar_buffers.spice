.subckt sar_buffers smp_top smp_in pre_en lat dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ smp_top_n smp_in_n pre_en_o lat_o dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss

* PHASES
xtop smp_top_n smp_top vdd vss sg13g2_inv_2
* smp_in_n enables all 22 bottom-plate drivers (about 300 fF with wiring), so it gets the large inverter
xin smp_in_n smp_in vdd vss sg13g2_inv_8
xpre pre_en_o pre_en vdd vss sg13g2_buf_2
xlat lat_o lat vdd vss sg13g2_buf_2

* N SIDE
xn9 dn9 dac9 vdd vss sg13g2_inv_1
xn8 dn8 dac8 vdd vss sg13g2_inv_1
xn7 dn7 dac7 vdd vss sg13g2_inv_1
xn6 dn6 dac6 vdd vss sg13g2_inv_1
xn5 dn5 dac5 vdd vss sg13g2_inv_1
xn4 dn4 dac4 vdd vss sg13g2_inv_1
xn3 dn3 dac3 vdd vss sg13g2_inv_1
xn2 dn2 dac2 vdd vss sg13g2_inv_1
xn1 dn1 dac1 vdd vss sg13g2_inv_1
xn0 dn0 dac0 vdd vss sg13g2_inv_1

* P SIDE
* Each dp is taken from its dn through a second inverter, which costs half the devices of a buffer.
xp9 dp9 dn9 vdd vss sg13g2_inv_1
xp8 dp8 dn8 vdd vss sg13g2_inv_1
xp7 dp7 dn7 vdd vss sg13g2_inv_1
xp6 dp6 dn6 vdd vss sg13g2_inv_1
xp5 dp5 dn5 vdd vss sg13g2_inv_1
xp4 dp4 dn4 vdd vss sg13g2_inv_1
xp3 dp3 dn3 vdd vss sg13g2_inv_1
xp2 dp2 dn2 vdd vss sg13g2_inv_1
xp1 dp1 dn1 vdd vss sg13g2_inv_1
xp0 dp0 dn0 vdd vss sg13g2_inv_1
.ends

.subckt clk_buffer clk_pad clk vdd vss
xclk clk clk_pad vdd vss sg13g2_buf_4
.ends
