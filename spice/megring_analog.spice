.subckt megring_analog vin vref iref rst_n
+ tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ vdd vss

* FRONT END
xbias iref vbn vbp vbpc vdd vss megring_bias
xvi vin vref vbn xp xn vss megring_vi

* CORE
xcore xp xn vbp vbpc rst_n
+ tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ vdd vss megring_core

* DECOUPLING
* Four 20 x 20 um MIM units, 2.4 pF in all, beside the rings' supply straps.
xcdec0 vdd vss cap_cmim w=20u l=20u m=1
xcdec1 vdd vss cap_cmim w=20u l=20u m=1
xcdec2 vdd vss cap_cmim w=20u l=20u m=1
xcdec3 vdd vss cap_cmim w=20u l=20u m=1

* WIRE LOADS
* Estimated: inputs run about 100 um from the pins.
cwvin vin vss 15f
cwvref vref vss 15f
cwrst rst_n vss 20f
cwvbn vbn vss 30f
* Estimated: each tap runs about 100 um from the core's edge to its sampler.
cwtp0 tp0 vss 15f
cwtp1 tp1 vss 15f
cwtp2 tp2 vss 15f
cwtp3 tp3 vss 15f
cwtp4 tp4 vss 15f
cwtp5 tp5 vss 15f
cwtp6 tp6 vss 15f
cwtp7 tp7 vss 15f
cwtp8 tp8 vss 15f
cwtp9 tp9 vss 15f
cwtp10 tp10 vss 15f
cwtp11 tp11 vss 15f
cwtp12 tp12 vss 15f
cwtp13 tp13 vss 15f
cwtp14 tp14 vss 15f
cwtn0 tn0 vss 15f
cwtn1 tn1 vss 15f
cwtn2 tn2 vss 15f
cwtn3 tn3 vss 15f
cwtn4 tn4 vss 15f
cwtn5 tn5 vss 15f
cwtn6 tn6 vss 15f
cwtn7 tn7 vss 15f
cwtn8 tn8 vss 15f
cwtn9 tn9 vss 15f
cwtn10 tn10 vss 15f
cwtn11 tn11 vss 15f
cwtn12 tn12 vss 15f
cwtn13 tn13 vss 15f
cwtn14 tn14 vss 15f
.ends megring_analog
