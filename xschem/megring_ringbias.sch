v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=iin}
C {opin.sym} -300 -260 0 0 {name=p2 lab=vsp}
C {opin.sym} -300 -220 0 0 {name=p3 lab=vsn}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l6 sig_type=std_logic lab=iin}
C {lab_pin.sym} 0 -270 0 1 {name=l7 sig_type=std_logic lab=vsn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MD0 l=1u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.75p as=6.625p pd=26.52u ps=39.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -330 0 1 {name=l8 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 180 -300 0 0 {name=l9 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 220 -270 0 1 {name=l10 sig_type=std_logic lab=md1}
C {lab_pin.sym} 220 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=MD1 l=1u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.75p as=6.625p pd=26.52u ps=39.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -210 0 1 {name=l12 sig_type=std_logic lab=md1}
C {lab_pin.sym} 180 -180 0 0 {name=l13 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 220 -150 0 1 {name=l14 sig_type=std_logic lab=md2}
C {lab_pin.sym} 220 -180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MD2 l=1u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.75p as=6.625p pd=26.52u ps=39.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -90 0 1 {name=l16 sig_type=std_logic lab=md2}
C {lab_pin.sym} 180 -60 0 0 {name=l17 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 220 -30 0 1 {name=l18 sig_type=std_logic lab=md3}
C {lab_pin.sym} 220 -60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MD3 l=1u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.75p as=6.625p pd=26.52u ps=39.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 30 0 1 {name=l20 sig_type=std_logic lab=md3}
C {lab_pin.sym} 180 60 0 0 {name=l21 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 220 90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -300 0 0 {name=MM0 l=1u w=8.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.975p as=2.975p pd=18.18u ps=18.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 -330 0 1 {name=l24 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 430 -300 0 0 {name=l25 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 470 -270 0 1 {name=l26 sig_type=std_logic lab=mm1}
C {lab_pin.sym} 470 -300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -180 0 0 {name=MM1 l=1u w=8.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.975p as=2.975p pd=18.18u ps=18.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 -210 0 1 {name=l28 sig_type=std_logic lab=mm1}
C {lab_pin.sym} 430 -180 0 0 {name=l29 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 470 -150 0 1 {name=l30 sig_type=std_logic lab=mm2}
C {lab_pin.sym} 470 -180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -60 0 0 {name=MM2 l=1u w=8.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.975p as=2.975p pd=18.18u ps=18.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 -90 0 1 {name=l32 sig_type=std_logic lab=mm2}
C {lab_pin.sym} 430 -60 0 0 {name=l33 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 470 -30 0 1 {name=l34 sig_type=std_logic lab=mm3}
C {lab_pin.sym} 470 -60 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=MM3 l=1u w=8.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.975p as=2.975p pd=18.18u ps=18.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 30 0 1 {name=l36 sig_type=std_logic lab=mm3}
C {lab_pin.sym} 430 60 0 0 {name=l37 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 470 90 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 60 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP0 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=4.56p as=8.16p pd=24.76u ps=49.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -330 0 1 {name=l40 sig_type=std_logic lab=mp1}
C {lab_pin.sym} 680 -300 0 0 {name=l41 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 720 -270 0 1 {name=l42 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 720 -300 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MP1 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=4.56p as=8.16p pd=24.76u ps=49.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -210 0 1 {name=l44 sig_type=std_logic lab=mp2}
C {lab_pin.sym} 680 -180 0 0 {name=l45 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 720 -150 0 1 {name=l46 sig_type=std_logic lab=mp1}
C {lab_pin.sym} 720 -180 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=MP2 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=4.56p as=8.16p pd=24.76u ps=49.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -90 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -60 0 0 {name=l49 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 720 -30 0 1 {name=l50 sig_type=std_logic lab=mp2}
C {lab_pin.sym} 720 -60 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {rppd in series with the mirror output adds no noise to the ring current. It only gives iin its own net.} -220 -420 0 0 0.2 0.2 {}
T {Diode: 4 units of 25/1 um in series, 100 um2 of gate.} 180 -400 0 0 0.2 0.2 {}
T {Starve NMOS is one such unit, so the mirror ratio holds over corners and temperature.} 180 -380 0 0 0.2 0.2 {}
T {vsp branch, 35 uA at 100 uA in} 430 -360 0 0 0.2 0.2 {}
T {PMOS diode, 3 units of 24/0.5 um in series} 680 -340 0 0 0.2 0.2 {}
T {Written by xschem/ring_sheets.py from its parameter table. Edit the script and rerun it.} -300 -520 0 0 0.2 0.2 {}
