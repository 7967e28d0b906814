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
.ends megring_core
