megring startup: 0.2 us supply ramp to 90%, rst_n released at the 90% point, then rst_n tied high
.include spice/megring_core.spice
.include spice/megring_analog.spice

* DUT
xanalog vin vref iref rst_n
+ tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ vdd 0 megring_analog

* DRIVE
* Supply through 1 Ohm, vin through 10 kOhm, vref through 1 kOhm, reset through 50 Ohm.
* The reference current source complies only up to its own supply, so it follows the ramp.
.csparam supply={vdd}
vsup vsupply 0 PWL(0 0 0.2222u {vdd})
rsup vsupply vdd 1
vinsrc vinsrc 0 0.7
rin vinsrc vin 10k
vrefsrc vrefsrc 0 0.7
rref vrefsrc vref 1k
biref vsupply iref I = 10u * (1 - exp(-max(v(vsupply) - v(iref), 0) / 50m))
riref vsupply iref 20meg
vrst rstsrc 0 PWL(0 0 0.2u 0 0.2001u {0.9 * vdd} 0.2222u {vdd})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7)
+ v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
+ v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14)

* RELEASED AT 90%
* ngspice takes the print step as its largest step. 80 ps, against 20, read 0.083267 us at ss_cold against
* 0.083251 and cut the run from 871 to 454 CPU-s.
tran 80p 0.55u uic
rusage time
foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tp$stage = v(tp$stage)
  let tn$stage = v(tn$stage)
end
let vdd = v(vdd)
let rst_n = v(rst_n)
wrdata startup.dat vdd rst_n tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14

* TIED HIGH
let ramp = supply
alter @vrst[pwl] = [ 0 0 0.2222u $&ramp ]
tran 80p 0.55u uic
rusage time
foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tp$stage = v(tp$stage)
  let tn$stage = v(tn$stage)
end
let vdd = v(vdd)
let rst_n = v(rst_n)
wrdata startup_tied.dat vdd rst_n tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
.endc
.end
