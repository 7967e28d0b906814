v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=x}
C {opin.sym} -300 -370 0 0 {name=p2 lab=iout}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=20e-6 l=12.81e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 0 1 {name=l7 sig_type=std_logic lab=fs}
T {Only 25 mV of degeneration fits under x. Wide for the IF match.
Body on vdd because the cell has no vss pin.} -60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=1u w=1470u ng=147 m=1 model=sg13_lv_pmos spiceprefix=X ad=280.8p as=280.8p pd=1536u ps=1536u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -90 0 1 {name=l8 sig_type=std_logic lab=fs}
C {lab_pin.sym} -20 -60 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -60 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {IF, 147 fingers against 11 in the bias replica.
Weak inversion, so it still holds its current with about
0.1 V across it. Large area for 1/f and the IF match.} -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X ad=76p as=79p pd=415.2u ps=435.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 90 0 1 {name=l12 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 120 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 150 0 1 {name=l14 sig_type=std_logic lab=iout}
C {lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {Cascode, wide so its gm swamps the IF output
conductance at x. 40 fingers against 4 in the bias.} -60 180 0 0 0.2 0.2 {}
T {IF AND CASCODE} -40 -270 0 0 0.2 0.2 {}
T {Written by xschem/frontend_sheets.py from its parameter table. Edit the script and rerun it.} -300 -520 0 0 0.2 0.2 {}
