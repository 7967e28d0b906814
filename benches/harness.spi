* DUT
xadc vin vref iref clk rst_n
+ qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ qn14 qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0
+ ap1 ap0 bp1 bp0 an1 an0 bn1 bn0
+ vdd vddd 0 megring_adc

* DRIVE
* vdd and vddd from the same supply, each through its own 1 Ohm. vin through 10 kOhm, vref through 1 kOhm,
* clock and reset through 50 Ohm.
rsup vsupply vdd 1
rsupd vsupply vddd 1
rin vinsrc vin 10k
vrefsrc vrefsrc 0 0.7
rref vrefsrc vref 1k
iiref vsupply iref 10u
riref vsupply iref 20meg
rclk clksrc clk 50
rrst rstsrc rst_n 50

* NEXT STAGE
vload vload 0 {vdd}
xloadp0 lp0 qp0 vload 0 sg13g2_inv_1
xloadp1 lp1 qp1 vload 0 sg13g2_inv_1
xloadp2 lp2 qp2 vload 0 sg13g2_inv_1
xloadp3 lp3 qp3 vload 0 sg13g2_inv_1
xloadp4 lp4 qp4 vload 0 sg13g2_inv_1
xloadp5 lp5 qp5 vload 0 sg13g2_inv_1
xloadp6 lp6 qp6 vload 0 sg13g2_inv_1
xloadp7 lp7 qp7 vload 0 sg13g2_inv_1
xloadp8 lp8 qp8 vload 0 sg13g2_inv_1
xloadp9 lp9 qp9 vload 0 sg13g2_inv_1
xloadp10 lp10 qp10 vload 0 sg13g2_inv_1
xloadp11 lp11 qp11 vload 0 sg13g2_inv_1
xloadp12 lp12 qp12 vload 0 sg13g2_inv_1
xloadp13 lp13 qp13 vload 0 sg13g2_inv_1
xloadp14 lp14 qp14 vload 0 sg13g2_inv_1
xloadn0 ln0 qn0 vload 0 sg13g2_inv_1
xloadn1 ln1 qn1 vload 0 sg13g2_inv_1
xloadn2 ln2 qn2 vload 0 sg13g2_inv_1
xloadn3 ln3 qn3 vload 0 sg13g2_inv_1
xloadn4 ln4 qn4 vload 0 sg13g2_inv_1
xloadn5 ln5 qn5 vload 0 sg13g2_inv_1
xloadn6 ln6 qn6 vload 0 sg13g2_inv_1
xloadn7 ln7 qn7 vload 0 sg13g2_inv_1
xloadn8 ln8 qn8 vload 0 sg13g2_inv_1
xloadn9 ln9 qn9 vload 0 sg13g2_inv_1
xloadn10 ln10 qn10 vload 0 sg13g2_inv_1
xloadn11 ln11 qn11 vload 0 sg13g2_inv_1
xloadn12 ln12 qn12 vload 0 sg13g2_inv_1
xloadn13 ln13 qn13 vload 0 sg13g2_inv_1
xloadn14 ln14 qn14 vload 0 sg13g2_inv_1
xloadap1 lap1 ap1 vload 0 sg13g2_inv_1
xloadap0 lap0 ap0 vload 0 sg13g2_inv_1
xloadbp1 lbp1 bp1 vload 0 sg13g2_inv_1
xloadbp0 lbp0 bp0 vload 0 sg13g2_inv_1
xloadan1 lan1 an1 vload 0 sg13g2_inv_1
xloadan0 lan0 an0 vload 0 sg13g2_inv_1
xloadbn1 lbn1 bn1 vload 0 sg13g2_inv_1
xloadbn0 lbn0 bn0 vload 0 sg13g2_inv_1
