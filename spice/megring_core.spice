.subckt megring_core xp xn vbp vbpc rst_n
+ tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ vdd vss

* MIRRORS
xmirp xp irp vbp vbpc vdd megring_mirror
xmirn xn irn vbp vbpc vdd megring_mirror

* RINGS
xringp irp rst_n tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0 vdd vss megring_ring
xringn irn rst_n tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 vdd vss megring_ring

* WIRE LOADS
* Estimated: x runs from the vi pair across the core, iout is local to each ring.
cwxp xp vss 30f
cwxn xn vss 30f
cwirp irp vss 10f
cwirn irn vss 10f
cwvbp vbp vss 40f
cwvbpc vbpc vss 40f
.ends megring_core
