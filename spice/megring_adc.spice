.subckt megring_adc vin vref iref clk rst_n
+ qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ qn14 qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0
+ ap1 ap0 bp1 bp0 an1 an0 bn1 bn0
+ vdd vddd vss

* ANALOG
xanalog vin vref iref rst_n
+ tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ vdd vss megring_analog

* COUNTERS
* Clocked from tap 0's buffer through each counter's own input buffer, which keeps every ring node's load equal
* and tap 0's nearly equal to the other taps'. Counters and samplers sit on vddd, so their switching current stays
* off the rings' supply.
xcountp tp0 rst_n countpa1 countpa0 countpb1 countpb0 vddd vss megring_counter
xcountn tn0 rst_n countna1 countna0 countnb1 countnb0 vddd vss megring_counter

* SAMPLERS
xsampp clk rst_n tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ countpa1 countpa0 countpb1 countpb0
+ qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ ap1 ap0 bp1 bp0 vddd vss megring_sampler
xsampn clk rst_n tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ countna1 countna0 countnb1 countnb0
+ qn14 qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0
+ an1 an0 bn1 bn0 vddd vss megring_sampler

* DECOUPLING
* Four 20 x 20 um MIM units, 2.4 pF in all, beside the samplers. They supply the clock edges' charge
* locally, because vddd has its own lead.
xcdecd0 vddd vss cap_cmim w=20u l=20u m=1
xcdecd1 vddd vss cap_cmim w=20u l=20u m=1
xcdecd2 vddd vss cap_cmim w=20u l=20u m=1
xcdecd3 vddd vss cap_cmim w=20u l=20u m=1

* WIRE LOADS
* Estimated: the clock runs about 100 um from its pin to the two samplers.
cwclk clk vss 20f
* Estimated: each counter's input buffer sits at tap 0's sampler input, about 3 um of wire. The counter
* sits beside its sampler, about 20 um from each sampler input.
cwcountp tp0 vss 0.5f
cwcountn tn0 vss 0.5f
cwcountpa1 countpa1 vss 3f
cwcountpa0 countpa0 vss 3f
cwcountpb1 countpb1 vss 3f
cwcountpb0 countpb0 vss 3f
cwcountna1 countna1 vss 3f
cwcountna0 countna0 vss 3f
cwcountnb1 countnb1 vss 3f
cwcountnb0 countnb0 vss 3f
.ends megring_adc
