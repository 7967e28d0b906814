v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -240 -440 0 0 0.4 0.4 {}
T {No self-bias loop. Every branch mirrors iref, so the bias has one operating point.
M8 and M9 only speed up start-up and carry no current at DC.} -240 -400 0 0 0.2 0.2 {}
T {TAIL REFERENCE} -240 -360 0 0 0.3 0.3 {}
T {IF REPLICA} 280 -360 0 0 0.3 0.3 {}
T {CASCODE GATE} 680 -360 0 0 0.3 0.3 {}
T {START-UP} 1080 -360 0 0 0.3 0.3 {}
N -240 -240 0 -240 {lab=iref}
N 0 -240 0 -180 {lab=iref}
N 0 -180 0 -30 {lab=iref}
N 0 -180 -120 -180 {lab=iref}
N -120 -180 -120 -150 {lab=iref}
N -120 -90 -120 0 {lab=vbn}
N -120 0 -120 60 {lab=vbn}
N -240 0 -120 0 {lab=vbn}
N -120 0 -40 0 {lab=vbn}
N 0 30 0 60 {lab=s1}
N 0 120 0 160 {lab=vss}
N -120 120 -120 160 {lab=vss}
N -240 160 -120 160 {lab=vss}
N -120 160 0 160 {lab=vss}
N 0 160 400 160 {lab=vss}
N 400 160 800 160 {lab=vss}
N 0 0 40 0 {lab=vss}
N 280 -300 400 -300 {lab=vdd}
N 400 -300 800 -300 {lab=vdd}
N 400 -300 400 -280 {lab=vdd}
N 400 -220 400 -190 {lab=s2}
N 400 -130 400 -90 {lab=x2}
N 400 -30 400 -10 {lab=vbp}
N 400 -10 400 10 {lab=vbp}
N 400 -10 520 -10 {lab=vbp}
N 400 70 400 90 {lab=s4}
N 400 150 400 160 {lab=vss}
N 340 -160 360 -160 {lab=vbp}
N 340 -60 360 -60 {lab=vbpc}
N 340 40 360 40 {lab=vbn}
N 400 -160 440 -160 {lab=vdd}
N 400 -60 440 -60 {lab=vdd}
N 400 40 440 40 {lab=vss}
N 800 -300 800 -280 {lab=vdd}
N 800 -220 800 -190 {lab=x3}
N 800 -130 800 -60 {lab=vbpc}
N 800 -60 800 10 {lab=vbpc}
N 800 -60 920 -60 {lab=vbpc}
N 740 -160 760 -160 {lab=vbpc}
N 740 40 760 40 {lab=vbn}
N 800 70 800 90 {lab=s6}
N 800 150 800 160 {lab=vss}
N 800 -160 840 -160 {lab=vdd}
N 800 40 840 40 {lab=vss}
C {ipin.sym} -240 -240 0 0 {name=p1 lab=iref}
C {opin.sym} -240 0 0 1 {name=p2 lab=vbn}
C {opin.sym} 520 -10 0 0 {name=p3 lab=vbp}
C {opin.sym} 920 -60 0 0 {name=p4 lab=vbpc}
C {iopin.sym} 280 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -240 160 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 0 45 0 1 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -205 0 0 {name=l3 sig_type=std_logic lab=s2}
C {lab_pin.sym} 400 -110 0 0 {name=l4 sig_type=std_logic lab=x2}
C {lab_pin.sym} 400 80 0 0 {name=l5 sig_type=std_logic lab=s4}
C {lab_pin.sym} 340 -160 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -60 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 340 40 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 -160 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 40 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -205 0 0 {name=l12 sig_type=std_logic lab=x3}
C {lab_pin.sym} 740 -160 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 740 40 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 80 0 0 {name=l15 sig_type=std_logic lab=s6}
C {lab_pin.sym} 840 -160 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 40 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M1 l=25u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=8.8p pd=43.8u ps=52.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} 0 90 0 0 {name=R1 w=4e-6 l=61.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -120 -120 0 0 {name=R2 w=0.5e-6 l=33.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -120 90 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {M1 is the tail reference, 10 fingers of the
tails' 4/25, so each tail carries 6 x iref.
R1 4.0 kohm is 6 x the tail degeneration,
so 40 mV at iref.
R2 100 kohm (rhigh), C1 0.6 pF and the tails'
gate filter bench noise off vbn. R2 carries no DC
current. While M1 takes less than iref, iref sits a
Vth or more over vbn and turns on M8 and M9.
400 kohm left vbn 1 uA to return from an overshoot.} -240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -250 0 0 {name=R3 w=2e-6 l=11.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -160 0 0 {name=M2 l=1u w=440u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X ad=83.6p as=86.6p pd=456.72u ps=477.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -60 0 0 {name=M3 l=0.5u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X ad=60.8p as=63.8p pd=332.16u ps=352.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 40 0 0 {name=M4 l=25u w=168u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X ad=31.92p as=33.12p pd=183.96u ps=192.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=R4 w=4e-6 l=14.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {M2 is IF in 44 fingers of 10/1 under its
own cascode M3 (32 fingers of 10/0.5), so it
sees the same source-drain voltage as IF.
R3 1.45 kohm is 160/44 x the IF degeneration.
M4 runs near 44 uA from 42 fingers, because
its drain sits higher than the reference's.
R4 is R1 x 10/42. Four times iref
here pulls the 3,700 um2 of IF gate on vbp
down in time at start-up.} 280 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=R5 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -160 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=M6 l=25u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=8.8p pd=43.8u ps=52.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} 800 120 0 0 {name=R6 w=4e-6 l=61.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R5 8.6 kohm drops 86 mV at iref. M5 as a
diode, 4/0.5 at 2.5 uA/um against the cascode's
0.125, puts vbpc one larger Vsg under x3, so x
sits near vdd - 0.24 V (0.84 V at ss, 1.08 V).
M5's extra Vsg grows with temperature, as the
IF saturation voltage does. R5 sets the split
between IF and the cascode at 1.08 V, 100 C:
IF is tightest at ff and the cascode at ss,
0.055 and 0.054 V beyond their edges.
M6 and R6 sink iref like the reference.} 680 220 0 0 0.2 0.2 {}
N 1140 -160 1160 -160 {lab=iref}
N 1200 -220 1200 -190 {lab=vbp}
N 1200 -130 1200 -100 {lab=vbn}
N 1200 -160 1240 -160 {lab=vss}
N 1140 40 1160 40 {lab=iref}
N 1200 -20 1200 10 {lab=vbpc}
N 1200 70 1200 100 {lab=vbn}
N 1200 40 1240 40 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -160 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.72p as=2.72p pd=16.68u ps=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 40 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1140 -160 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1200 -220 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 -100 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 -160 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 40 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1200 -20 0 1 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1200 100 0 1 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 40 0 1 {name=l25 sig_type=std_logic lab=vss}
T {At power-up vbn carries about 18,000 um2 of
tail and reference gate and vbp about 3,700 um2 of IF gate.
M8 (8/1) and M9 (4/1) pull vbp and vbpc down
into vbn while iref stands over vbn, and that
charge brings vbn up, so start-up does not wait
for iref alone. At DC R2 carries no current, so
iref equals vbn, M8 and M9 sit at Vgs = 0 and
the reference's one operating point is left.
They still leak about 70 nA into vbn at ff, 100 C,
which adds 0.7% to the reference's current.} 1080 220 0 0 0.2 0.2 {}
