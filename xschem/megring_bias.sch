v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -370 0 0 {name=p2 lab=vbn}
C {opin.sym} -300 -340 0 0 {name=p3 lab=vbp}
C {opin.sym} -300 -310 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
T {TAIL REFERENCE} -40 -230 0 0 0.2 0.2 {}
T {No self-bias loop. Every branch mirrors iref, so there is one operating point.} -40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=8.8p pd=43.8u ps=52.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Tail replica, 10 of the tail's 47 fingers.} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 170 0 0 {name=R1 w=4e-6 l=56.21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 140 0 1 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4.7 x the tail degeneration.} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -160 -120 0 0 {name=R2 w=1e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -150 0 1 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} -160 -90 0 1 {name=l14 sig_type=std_logic lab=vbn}
T {Filters bench noise off vbn. No DC current.} -220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -160 60 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -160 30 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -160 90 0 1 {name=l16 sig_type=std_logic lab=vss}
T {IF REPLICA} 360 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R3 w=2e-6 l=17.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -170 0 1 {name=l18 sig_type=std_logic lab=s2}
T {147/11 x the IF degeneration.} 340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M2 l=1u w=110u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X ad=22.4p as=22.4p pd=124.5u ps=124.5u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -90 0 1 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 -60 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=x2}
C {lab_pin.sym} 420 -60 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {Replica of IF under its own cascode, so it sees the
same Vsd as IF and the ratio holds near triode.} 340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M3 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=7.6p as=10.6p pd=41.52u ps=62.12u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 70 0 1 {name=l23 sig_type=std_logic lab=x2}
C {lab_pin.sym} 380 100 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 130 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 100 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M4 l=10u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=8.8p pd=43.8u ps=52.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 260 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 290 0 1 {name=l29 sig_type=std_logic lab=s4}
C {lab_pin.sym} 420 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Runs near 11 uA at its higher drain voltage,
hence 11 replica fingers above.} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 420 0 0 {name=R4 w=4e-6 l=56.21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 390 0 1 {name=l31 sig_type=std_logic lab=s4}
C {lab_pin.sym} 400 450 0 1 {name=l32 sig_type=std_logic lab=vss}
T {CASCODE GATE} 760 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R5 w=1e-6 l=41.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -170 0 1 {name=l34 sig_type=std_logic lab=x3}
T {10 uA x 10.8 kohm puts x about 0.11 V under vdd.} 740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M5 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=7.6p as=10.6p pd=41.52u ps=62.12u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -90 0 1 {name=l35 sig_type=std_logic lab=x3}
C {lab_pin.sym} 780 -60 0 0 {name=l36 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 820 -30 0 1 {name=l37 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 820 -60 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {Cascode replica as a diode.} 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M6 l=10u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=8.8p pd=43.8u ps=52.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 70 0 1 {name=l39 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 780 100 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 130 0 1 {name=l41 sig_type=std_logic lab=s6}
C {lab_pin.sym} 820 100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 260 0 0 {name=R6 w=4e-6 l=56.21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 230 0 1 {name=l43 sig_type=std_logic lab=s6}
C {lab_pin.sym} 800 290 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Written by xschem/frontend_sheets.py from its parameter table. Edit the script and rerun it.} -300 -520 0 0 0.2 0.2 {}
