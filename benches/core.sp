megring core: idle frequency of ring P against ring N, vin = vref = 0.7 V
.include build/xschem/megring_bias.spice
.include build/xschem/megring_vi.spice

* DUT
xbias iref vbn vbp vbpc vdd 0 megring_bias
xvi vin vref vbn xp xn 0 megring_vi
xcore xp xn vbp vbpc rst_n
+ tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ vdd 0 megring_core

* DRIVE
* Supply through 1 Ohm, vin through 10 kOhm, vref through 1 kOhm, reset through 50 Ohm.
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vinsrc vinsrc 0 0.7
rin vinsrc vin 10k
vrefsrc vrefsrc 0 0.7
rref vrefsrc vref 1k
iiref vsupply iref 10u
riref vsupply iref 20meg
vrst rstsrc 0 PWL(0 0 5n 0 5.1n {vdd})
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

* One wavefront in each ring, parked at node 0 as the start device leaves it, and released at 5 ns.
.ic v(xcore.xringp.n0)={vdd} v(xcore.xringp.n1)={0} v(xcore.xringp.n2)={vdd} v(xcore.xringp.n3)={0} v(xcore.xringp.n4)={vdd} v(xcore.xringp.n5)={0} v(xcore.xringp.n6)={vdd} v(xcore.xringp.n7)={0}
.ic v(xcore.xringp.n8)={vdd} v(xcore.xringp.n9)={0} v(xcore.xringp.n10)={vdd} v(xcore.xringp.n11)={0} v(xcore.xringp.n12)={vdd} v(xcore.xringp.n13)={0} v(xcore.xringp.n14)={vdd}
.ic v(xcore.xringn.n0)={vdd} v(xcore.xringn.n1)={0} v(xcore.xringn.n2)={vdd} v(xcore.xringn.n3)={0} v(xcore.xringn.n4)={vdd} v(xcore.xringn.n5)={0} v(xcore.xringn.n6)={vdd} v(xcore.xringn.n7)={0}
.ic v(xcore.xringn.n8)={vdd} v(xcore.xringn.n9)={0} v(xcore.xringn.n10)={vdd} v(xcore.xringn.n11)={0} v(xcore.xringn.n12)={vdd} v(xcore.xringn.n13)={0} v(xcore.xringn.n14)={vdd}

.control
set num_threads=1
save v(tp0) v(tn0)
tran 20p 120n
rusage time

* Four periods rise to rise on tap 0, from the second edge after the release.
meas tran p_begin when v(tp0)=0.5 rise=2
meas tran p_end when v(tp0)=0.5 rise=6
meas tran n_begin when v(tn0)=0.5 rise=2
meas tran n_end when v(tn0)=0.5 rise=6
let ringp = 4 / (p_end - p_begin)
let ringn = 4 / (n_end - n_begin)
let ringp_mhz = ringp / 1e6
let ringn_mhz = ringn / 1e6
let difference_pct = 200 * abs(ringp - ringn) / (ringp + ringn)
echo "ringp_mhz = $&ringp_mhz"
echo "ringn_mhz = $&ringn_mhz"
echo "ring_difference_pct = $&difference_pct"
let steps = length(time)
echo "time_steps = $&steps"
.endc
.end
