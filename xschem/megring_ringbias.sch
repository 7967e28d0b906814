v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING BIAS} -160 -560 0 0 0.4 0.4 {}
T {The ring current enters the NMOS diode stack at vsn. A scaled copy of the diode
current sets vsp through a PMOS diode stack.} -160 -520 0 0 0.2 0.2 {}
N -160 -260 0 -260 {lab=vsn}
N 0 -260 0 -230 {lab=vsn}
N 0 -170 0 -150 {}
N 0 -90 0 -70 {}
N 0 -10 0 10 {}
N 0 70 0 90 {}
N 0 150 0 170 {}
N 0 230 0 250 {}
N 0 310 0 330 {}
N 0 390 0 410 {}
N 0 470 0 490 {}
N 0 550 0 570 {}
N 0 630 0 650 {}
N 0 710 0 760 {lab=vss}
N -160 760 300 760 {lab=vss}
N 300 710 300 760 {lab=vss}
N 0 -200 40 -200 {lab=vss}
N 0 -120 40 -120 {lab=vss}
N 0 -40 40 -40 {lab=vss}
N 0 40 40 40 {lab=vss}
N 0 120 40 120 {lab=vss}
N 0 200 40 200 {lab=vss}
N 0 280 40 280 {lab=vss}
N 0 360 40 360 {lab=vss}
N 0 440 40 440 {lab=vss}
N 0 520 40 520 {lab=vss}
N 0 600 40 600 {lab=vss}
N 0 680 40 680 {lab=vss}
N 300 -260 300 -230 {lab=vsp}
N 300 -170 300 -150 {}
N 300 -90 300 -70 {}
N 300 -10 300 10 {}
N 300 70 300 90 {}
N 300 150 300 170 {}
N 300 230 300 250 {}
N 300 310 300 330 {}
N 300 390 300 410 {}
N 300 470 300 490 {}
N 300 550 300 570 {}
N 300 630 300 650 {}
N 300 -200 340 -200 {lab=vss}
N 300 -120 340 -120 {lab=vss}
N 300 -40 340 -40 {lab=vss}
N 300 40 340 40 {lab=vss}
N 300 120 340 120 {lab=vss}
N 300 200 340 200 {lab=vss}
N 300 280 340 280 {lab=vss}
N 300 360 340 360 {lab=vss}
N 300 440 340 440 {lab=vss}
N 300 520 340 520 {lab=vss}
N 300 600 340 600 {lab=vss}
N 300 680 340 680 {lab=vss}
N 600 -260 600 -230 {lab=vdd}
N 600 -260 760 -260 {lab=vdd}
N 600 -170 600 -150 {}
N 600 -90 600 -70 {}
N 600 -10 600 10 {}
N 600 70 600 90 {}
N 600 150 600 170 {}
N 600 230 600 250 {}
N 600 310 600 330 {}
N 600 390 600 410 {}
N 600 470 600 500 {lab=vsp}
N 600 500 760 500 {lab=vsp}
N 600 -200 640 -200 {lab=vdd}
N 600 -120 640 -120 {lab=vdd}
N 600 -40 640 -40 {lab=vdd}
N 600 40 640 40 {lab=vdd}
N 600 120 640 120 {lab=vdd}
N 600 200 640 200 {lab=vdd}
N 600 280 640 280 {lab=vdd}
N 600 360 640 360 {lab=vdd}
N 600 440 640 440 {lab=vdd}
C {ipin.sym} -160 -260 0 0 {name=p1 lab=vsn}
C {opin.sym} 760 500 0 0 {name=p2 lab=vsp}
C {iopin.sym} 760 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -160 760 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 300 -260 0 0 {name=l1 sig_type=std_logic lab=vsp}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=MD0 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -120 0 0 {name=MD1 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -40 0 0 {name=MD2 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MD3 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MD4 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=MD5 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 280 0 0 {name=MD6 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 360 0 0 {name=MD7 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 440 0 0 {name=MD8 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 520 0 0 {name=MD9 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 600 0 0 {name=MD10 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 680 0 0 {name=MD11 l=1u w=75u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=14.25p as=16.125p pd=79.56u ps=92.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -40 -200 0 0 {name=l2 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 -120 0 0 {name=l3 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 -40 0 0 {name=l4 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 40 0 0 {name=l5 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 120 0 0 {name=l6 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 200 0 0 {name=l7 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 280 0 0 {name=l8 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 360 0 0 {name=l9 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 440 0 0 {name=l10 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 520 0 0 {name=l11 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 600 0 0 {name=l12 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -40 680 0 0 {name=l13 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 40 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 40 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 120 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 280 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 360 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 440 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 520 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 600 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 680 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=MM0 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -120 0 0 {name=MM1 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -40 0 0 {name=MM2 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 40 0 0 {name=MM3 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 120 0 0 {name=MM4 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MM5 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 280 0 0 {name=MM6 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 360 0 0 {name=MM7 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 440 0 0 {name=MM8 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 520 0 0 {name=MM9 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 600 0 0 {name=MM10 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 680 0 0 {name=MM11 l=1u w=52.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.975p as=12.6p pd=54.78u ps=72.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 260 -200 0 0 {name=l26 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 -120 0 0 {name=l27 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 -40 0 0 {name=l28 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 40 0 0 {name=l29 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 120 0 0 {name=l30 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 200 0 0 {name=l31 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 280 0 0 {name=l32 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 360 0 0 {name=l33 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 440 0 0 {name=l34 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 520 0 0 {name=l35 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 600 0 0 {name=l36 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 260 680 0 0 {name=l37 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 340 -200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -40 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 120 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 280 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 360 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 440 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 520 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 680 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 440 0 0 {name=MP0 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 360 0 0 {name=MP1 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 280 0 0 {name=MP2 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 200 0 0 {name=MP3 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 120 0 0 {name=MP4 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 40 0 0 {name=MP5 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -40 0 0 {name=MP6 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -120 0 0 {name=MP7 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=MP8 l=0.5u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=27.36p as=30.96p pd=148.56u ps=173.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 560 440 0 0 {name=l50 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 560 360 0 0 {name=l51 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 560 280 0 0 {name=l52 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 560 200 0 0 {name=l53 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 560 120 0 0 {name=l54 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 560 40 0 0 {name=l55 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 560 -40 0 0 {name=l56 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 560 -120 0 0 {name=l57 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 560 -200 0 0 {name=l58 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 640 440 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 360 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 280 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 200 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 120 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 40 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -40 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -120 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -200 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {MD0 to MD11, the diode: twelve 75/1 units (12 fingers of
6.25 um) in series, W/L 6.25 in 900 um2 of gate, nine times
the area of the first stack at the same density, for its 1/f
noise and its match, which the stages do not average.
The unit keeps the starve NMOS's 1 um and finger width.

MM0 to MM11, the copy: twelve 52.5/1 units (6 fingers of
8.75 um), 0.7 of the diode's width at the diode's depth,
so the branch carries 70 uA at 100 uA in and tracks the
diode over the ring's current range.

MP0 to MP8, the PMOS diode: nine 144/0.5 units (12 fingers
of 12 um) in series, W/L 32 in 648 um2 of gate. The unit
keeps the starve PMOS's 0.5 um.

The mirror drives vsn directly. A series resistor here
cost the cascode above 30 mV at ss, 1.08 V, 100 C.} 800 -440 0 0 0.2 0.2 {}
