v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=vref}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -310 0 0 {name=p4 lab=xp}
C {opin.sym} -300 -280 0 0 {name=p5 lab=xn}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
T {INPUT PAIR} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=M1 l=4u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=60.8p as=63.8p pd=332.2u ps=352.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -410 0 1 {name=l7 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 -380 0 0 {name=l8 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -350 0 1 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 -380 0 1 {name=l10 sig_type=std_logic lab=vss}
T {W/L 80 in weak inversion, so Vgs stays near 0.30 V at ss and
the tail keeps its margin at vin 0.6 V. Large area for 1/f.} -60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=M2 l=4u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=60.8p as=63.8p pd=332.2u ps=352.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -410 0 1 {name=l11 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 -380 0 0 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 -350 0 1 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 420 -380 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1 w=2e-6 l=75.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l15 sig_type=std_logic lab=sn}
C {lab_pin.sym} 200 -170 0 1 {name=l16 sig_type=std_logic lab=sp}
T {9.8 kohm sets about 78 uA/V a side
with gm R near 9 at tt, to centre the gain over corners.} 140 -140 0 0 0.2 0.2 {}
T {SPLIT TAILS} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=10u w=188u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X ad=36.32p as=36.32p pd=210.2u ps=210.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l19 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {47 fingers against 10 in the bias reference, so 4.7 x 10 uA.
L of 10 um because the vin-side drain follows vin.
Narrow 4 um fingers halve the gate on vbn, which only
the 10 uA reference charges at power-up.} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=10u w=188u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X ad=36.32p as=36.32p pd=210.2u ps=210.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l23 sig_type=std_logic lab=tp}
C {lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 170 0 0 {name=R2 w=4e-6 l=11.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 140 0 1 {name=l25 sig_type=std_logic lab=tn}
C {lab_pin.sym} 0 200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {About 37 mV of degeneration.} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 170 0 0 {name=R3 w=4e-6 l=11.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 140 0 1 {name=l27 sig_type=std_logic lab=tp}
C {lab_pin.sym} 400 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Written by xschem/frontend_sheets.py from its parameter table. Edit the script and rerun it.} -300 -520 0 0 0.2 0.2 {}
