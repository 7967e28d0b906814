v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING BIAS} -160 -560 0 0 0.4 0.4 {}
T {The ring current into the starve gate voltages. vsn follows an NMOS diode stack,
and a scaled copy of the diode current sets vsp through a PMOS diode stack.} -160 -520 0 0 0.2 0.2 {}
N -160 -300 0 -300 {lab=iin}
N 0 -300 0 -280 {lab=iin}
N 0 -220 0 -205 {lab=vsn}
N 0 -205 0 -190 {lab=vsn}
N -160 -205 0 -205 {lab=vsn}
N 0 -130 0 -110 {lab=md1}
N 0 -50 0 -30 {lab=md2}
N 0 30 0 50 {lab=md3}
N 0 110 0 140 {lab=vss}
N -160 140 0 140 {lab=vss}
N 0 140 300 140 {lab=vss}
N -60 -160 -40 -160 {lab=vsn}
N -60 -80 -40 -80 {lab=vsn}
N -60 0 -40 0 {lab=vsn}
N -60 80 -40 80 {lab=vsn}
N 0 -160 40 -160 {lab=vss}
N 0 -80 40 -80 {lab=vss}
N 0 0 40 0 {lab=vss}
N 0 80 40 80 {lab=vss}
N 160 -460 300 -460 {lab=vdd}
N 300 -460 300 -430 {lab=vdd}
N 300 -370 300 -350 {lab=mp2}
N 300 -290 300 -270 {lab=mp1}
N 300 -210 300 -200 {lab=vsp}
N 300 -200 300 -190 {lab=vsp}
N 300 -200 420 -200 {lab=vsp}
N 300 -130 300 -110 {lab=mm1}
N 300 -50 300 -30 {lab=mm2}
N 300 30 300 50 {lab=mm3}
N 300 110 300 140 {lab=vss}
N 240 -400 260 -400 {lab=vsp}
N 240 -320 260 -320 {lab=vsp}
N 240 -240 260 -240 {lab=vsp}
N 240 -160 260 -160 {lab=vsn}
N 240 -80 260 -80 {lab=vsn}
N 240 0 260 0 {lab=vsn}
N 240 80 260 80 {lab=vsn}
N 300 -400 340 -400 {lab=vdd}
N 300 -320 340 -320 {lab=vdd}
N 300 -240 340 -240 {lab=vdd}
N 300 -160 340 -160 {lab=vss}
N 300 -80 340 -80 {lab=vss}
N 300 0 340 0 {lab=vss}
N 300 80 340 80 {lab=vss}
C {ipin.sym} -160 -300 0 0 {name=p1 lab=iin}
C {opin.sym} 420 -200 0 0 {name=p2 lab=vsp}
C {opin.sym} -160 -205 0 1 {name=p3 lab=vsn}
C {iopin.sym} 160 -460 0 1 {name=p4 lab=vdd}
C {iopin.sym} -160 140 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 0 -120 0 0 {name=l1 sig_type=std_logic lab=md1}
C {lab_pin.sym} 0 -40 0 0 {name=l2 sig_type=std_logic lab=md2}
C {lab_pin.sym} 0 40 0 0 {name=l3 sig_type=std_logic lab=md3}
C {lab_pin.sym} 300 -360 0 1 {name=l4 sig_type=std_logic lab=mp2}
C {lab_pin.sym} 300 -280 0 1 {name=l5 sig_type=std_logic lab=mp1}
C {lab_pin.sym} 300 -120 0 1 {name=l6 sig_type=std_logic lab=mm1}
C {lab_pin.sym} 300 -40 0 1 {name=l7 sig_type=std_logic lab=mm2}
C {lab_pin.sym} 300 40 0 1 {name=l8 sig_type=std_logic lab=mm3}
C {lab_pin.sym} -60 -160 0 0 {name=l9 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -60 -80 0 0 {name=l10 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -60 0 0 0 {name=l11 sig_type=std_logic lab=vsn}
C {lab_pin.sym} -60 80 0 0 {name=l12 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 40 -160 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -400 0 0 {name=l17 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 240 -320 0 0 {name=l18 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 240 -240 0 0 {name=l19 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 240 -160 0 0 {name=l20 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 240 -80 0 0 {name=l21 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 240 0 0 0 {name=l22 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 240 80 0 0 {name=l23 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 340 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -320 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -240 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -160 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 80 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -160 0 0 {name=MD0 l=1u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.75p as=6.625p pd=26.52u ps=39.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -80 0 0 {name=MD1 l=1u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.75p as=6.625p pd=26.52u ps=39.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MD2 l=1u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.75p as=6.625p pd=26.52u ps=39.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 80 0 0 {name=MD3 l=1u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.75p as=6.625p pd=26.52u ps=39.62u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -160 0 0 {name=MM0 l=1u w=17.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.325p as=5.95p pd=18.26u ps=36.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -80 0 0 {name=MM1 l=1u w=17.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.325p as=5.95p pd=18.26u ps=36.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MM2 l=1u w=17.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.325p as=5.95p pd=18.26u ps=36.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=MM3 l=1u w=17.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.325p as=5.95p pd=18.26u ps=36.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -240 0 0 {name=MP0 l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=9.12p as=12.72p pd=49.52u ps=74.12u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -320 0 0 {name=MP1 l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=9.12p as=12.72p pd=49.52u ps=74.12u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -400 0 0 {name=MP2 l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=9.12p as=12.72p pd=49.52u ps=74.12u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {R1, rppd 2/2 um (about 0.3 kohm), gives iin a net of its own.
In series with the mirror's output it adds no noise to the ring current.

MD0 to MD3, the diode: four 25/1 units (4 fingers each) in series,
100 um2 of gate, because its mismatch is not averaged over the stages.

MM0 to MM3: four 17.5/1 units (2 fingers each) at the diode's gate,
17.5/25 of its width, so the vsp branch carries 70 uA at 100 uA in.
The branch's noise moves every starve PMOS and led the input noise
at 35 uA. Twice the current at the same density halves its relative
noise. The stack keeps the diode's four units, because a deeper stack
bent the PMOS current against the NMOS one.

MP0 to MP2, the PMOS diode: three 48/0.5 units (4 fingers each)
in series, W/L 32 at the starve PMOS's length.} 480 -440 0 0 0.2 0.2 {}
