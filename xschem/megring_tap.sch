v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -150 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -120 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -90 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -30 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -120 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 370 -150 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -120 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 370 -90 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 370 -120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 370 -30 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 330 0 0 0 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 370 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {First inverter long and narrow. It loads the ring node lightly and limits crowbar current on slow ring edges.} 60 -220 0 0 0.2 0.2 {}
T {Second inverter drives one flip-flop D input and the tap wire.} 330 -180 0 0 0.2 0.2 {}
T {Written by xschem/ring_sheets.py from its parameter table. Edit the script and rerun it.} -300 -520 0 0 0.2 0.2 {}
