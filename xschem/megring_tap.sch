v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAP BUFFER} -200 -220 0 0 0.4 0.4 {}
N -200 -120 0 -120 {lab=vdd}
N 0 -120 200 -120 {lab=vdd}
N 0 -120 0 -90 {lab=vdd}
N 200 -120 200 -90 {lab=vdd}
N 0 -30 0 -10 {lab=mid}
N 0 -10 0 10 {lab=mid}
N 0 -10 120 -10 {lab=mid}
N 120 -60 120 -10 {lab=mid}
N 120 -10 120 40 {lab=mid}
N 120 -60 160 -60 {lab=mid}
N 120 40 160 40 {lab=mid}
N 200 -30 200 -10 {lab=out}
N 200 -10 200 10 {lab=out}
N 200 -10 300 -10 {lab=out}
N 0 70 0 100 {lab=vss}
N 200 70 200 100 {lab=vss}
N -200 100 0 100 {lab=vss}
N 0 100 200 100 {lab=vss}
N -40 -60 -80 -60 {lab=in}
N -80 -60 -80 -10 {lab=in}
N -80 -10 -80 40 {lab=in}
N -80 40 -40 40 {lab=in}
N -200 -10 -80 -10 {lab=in}
N 0 -60 40 -60 {lab=vdd}
N 0 40 40 40 {lab=vss}
N 200 -60 240 -60 {lab=vdd}
N 200 40 240 40 {lab=vss}
C {ipin.sym} -200 -10 0 0 {name=p1 lab=in}
C {opin.sym} 300 -10 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 100 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 60 -10 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 40 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 40 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -60 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -60 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {MP1 and MN1: 0.5/0.5 and 0.3/0.5. Long and narrow,
so the ring node sees little gate and the crowbar
current stays small on slow ring edges.

MP2 and MN2: 1/0.13 and 0.5/0.13 drive one flip-flop
D pin and the tap wire.} 320 -140 0 0 0.2 0.2 {}
