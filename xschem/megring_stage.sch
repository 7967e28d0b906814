v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -260 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=vsp}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=vsn}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=rst_n}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=MSP l=0.5u w=17.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=5.984p as=5.984p pd=35.88u ps=35.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -270 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -240 0 0 {name=l9 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 120 -210 0 1 {name=l10 sig_type=std_logic lab=np}
C {lab_pin.sym} 120 -240 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.04p as=2.04p pd=12.68u ps=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -150 0 1 {name=l12 sig_type=std_logic lab=np}
C {lab_pin.sym} 80 -120 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -90 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 -120 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -30 0 1 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 0 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l18 sig_type=std_logic lab=nn}
C {lab_pin.sym} 120 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MSN l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.7p as=1.7p pd=10.68u ps=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 90 0 1 {name=l20 sig_type=std_logic lab=nn}
C {lab_pin.sym} 80 120 0 0 {name=l21 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 120 150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MST l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -150 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l25 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 420 -90 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -120 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {Starve devices are single units of the bias stacks.} 180 -280 0 0 0.2 0.2 {}
T {Inverter at L = 0.2 um for a low threshold, wide enough that the starve devices set the current} 180 -140 0 0 0.2 0.2 {}
T {Start device. Holds out high while rst_n is low. Tied off in every stage but stage 0, to even out the loads.} 380 -200 0 0 0.2 0.2 {}
T {Written by xschem/ring_sheets.py from its parameter table. Edit the script and rerun it.} -300 -520 0 0 0.2 0.2 {}
