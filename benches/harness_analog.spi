* DUT
xanalog vin vref iref rst_n
+ tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ vdd 0 megring_analog

* DRIVE
* Supply through 1 Ohm, vin through 10 kOhm, vref through 1 kOhm, clock and reset through 50 Ohm.
rsup vsupply vdd 1
rin vinsrc vin 10k
vrefsrc vrefsrc 0 0.7
rref vrefsrc vref 1k
iiref vsupply iref 10u
riref vsupply iref 20meg
rrst rstsrc rst_n 50

* NEXT STAGE
* Each tap sees the D pin of its sampler flip-flop, 1.42 fF in the kit's typical Liberty.
ctapp0 tp0 0 1.42f
ctapp1 tp1 0 1.42f
ctapp2 tp2 0 1.42f
ctapp3 tp3 0 1.42f
ctapp4 tp4 0 1.42f
ctapp5 tp5 0 1.42f
ctapp6 tp6 0 1.42f
ctapp7 tp7 0 1.42f
ctapp8 tp8 0 1.42f
ctapp9 tp9 0 1.42f
ctapp10 tp10 0 1.42f
ctapp11 tp11 0 1.42f
ctapp12 tp12 0 1.42f
ctapp13 tp13 0 1.42f
ctapp14 tp14 0 1.42f
ctapn0 tn0 0 1.42f
ctapn1 tn1 0 1.42f
ctapn2 tn2 0 1.42f
ctapn3 tn3 0 1.42f
ctapn4 tn4 0 1.42f
ctapn5 tn5 0 1.42f
ctapn6 tn6 0 1.42f
ctapn7 tn7 0 1.42f
ctapn8 tn8 0 1.42f
ctapn9 tn9 0 1.42f
ctapn10 tn10 0 1.42f
ctapn11 tn11 0 1.42f
ctapn12 tn12 0 1.42f
ctapn13 tn13 0 1.42f
ctapn14 tn14 0 1.42f
