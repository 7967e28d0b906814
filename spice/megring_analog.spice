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
.ends megring_analog
