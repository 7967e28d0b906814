megring startup: 1 us supply ramp, rst_n released at the supply's 90% point, then rst_n tied high
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include benches/harness_analog.spi

* STIMULUS
* rst_n follows the ramp once released.
.csparam supply={vdd}
vsup vsupply 0 PWL(0 0 1u {vdd})
vinsrc vinsrc 0 0.7
vrst rstsrc 0 PWL(0 0 0.9u 0 0.9001u {0.9 * vdd} 1u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7)
+ v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
+ v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14)

* RELEASED AT 90%
tran 20p 1.4u uic
rusage time
foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tp$stage = v(tp$stage)
  let tn$stage = v(tn$stage)
end
let vdd = v(vdd)
wrdata startup.dat vdd tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14

* TIED HIGH
let ramp = supply
alter @vrst[pwl] = [ 0 0 1u $&ramp ]
tran 20p 1.4u uic
rusage time
foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tp$stage = v(tp$stage)
  let tn$stage = v(tn$stage)
end
let vdd = v(vdd)
wrdata startup_tied.dat vdd tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
.endc
.end
