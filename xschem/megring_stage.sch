v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CURRENT-STARVED STAGE} -200 -380 0 0 0.4 0.4 {}
N -200 -260 0 -260 {lab=vdd}
N 0 -260 280 -260 {lab=vdd}
N 0 -260 0 -230 {lab=vdd}
N 280 -260 280 -140 {lab=vdd}
N 0 -170 0 -130 {lab=np}
N 0 -70 0 -40 {lab=out}
N 0 -40 0 -10 {lab=out}
N 0 -40 280 -40 {lab=out}
N 280 -40 380 -40 {lab=out}
N 280 -80 280 -40 {lab=out}
N 0 50 0 90 {lab=nn}
N 0 150 0 180 {lab=vss}
N -200 180 0 180 {lab=vss}
N -200 -200 -40 -200 {lab=vsp}
N -200 120 -40 120 {lab=vsn}
N -40 -100 -80 -100 {lab=in}
N -80 -100 -80 -40 {lab=in}
N -80 -40 -80 20 {lab=in}
N -80 20 -40 20 {lab=in}
N -200 -40 -80 -40 {lab=in}
N 200 -110 240 -110 {lab=rst_n}
N 0 -200 40 -200 {lab=vdd}
N 0 -100 40 -100 {lab=vdd}
N 0 20 40 20 {lab=vss}
N 0 120 40 120 {lab=vss}
N 280 -110 320 -110 {lab=vdd}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=in}
C {opin.sym} 380 -40 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=vsp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vsn}
C {ipin.sym} 200 -110 0 0 {name=p5 lab=rst_n}
C {iopin.sym} -200 -260 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 180 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=np}
C {lab_pin.sym} 0 70 0 0 {name=l2 sig_type=std_logic lab=nn}
C {lab_pin.sym} 40 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 20 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 120 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -110 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=MSP l=0.5u w=17.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=5.984p as=5.984p pd=35.88u ps=35.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=MP l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.04p as=2.04p pd=12.68u ps=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 20 0 0 {name=MN l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MSN l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.7p as=1.7p pd=10.68u ps=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -110 0 0 {name=MST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {MSP, starve PMOS: 17.6/0.5, W/L 35.2 against the 16 of the
PMOS diode stack in the ring bias, at the same length.

MP and MN, the inverter: 6/0.2 and 3/0.2. The 0.2 um channel,
longer than minimum, gives a lower threshold, and the width leaves the current to the starve pair.

MSN, starve NMOS: 5/1, W/L 5 against the 6.25 of the diode stack,
at the diode's length. Only 5 um2 of gate, so little channel
charge reaches the ring node on each edge.

MST, start device: 2/0.13 from vdd to out. With rst_n low it holds
out high against the stage's starved pull-down, at 0.89 x vdd or more
through a 1 us ramp at ss_cold, where 1/0.13 let it sag to 0.74 x vdd.
Only stage 0 drives it. The other stages tie it off, so every ring
node carries the same load.} 440 -300 0 0 0.2 0.2 {}
