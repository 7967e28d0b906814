.subckt megring_adc vin vref iref clk rst_n
+ qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ qn14 qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0
+ vdd vss

* ANALOG
xanalog vin vref iref rst_n
+ tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ vdd vss megring_analog

* SAMPLERS
xsampp clk rst_n tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0 vdd vss megring_sampler
xsampn clk rst_n tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ qn14 qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0 vdd vss megring_sampler

* WIRE LOADS
* Estimated: the clock runs about 100 um from its pin to the two samplers.
cwclk clk vss 20f
.ends megring_adc
