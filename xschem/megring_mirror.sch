v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WIDE-SWING CASCODED MIRROR} -240 -330 0 0 0.4 0.4 {}
T {The pair drain joins at x, the cascode's source,
so the pair keeps its headroom and IF sees a fixed drain.} -240 -290 0 0 0.2 0.2 {}
N 0 -240 0 -230 {lab=vdd}
N -160 -240 0 -240 {lab=vdd}
N 0 -170 0 -130 {lab=fs}
N 0 -70 0 -40 {lab=x}
N 0 -40 0 -10 {lab=x}
N 0 -40 160 -40 {lab=x}
N 0 50 0 100 {lab=iout}
N 0 100 160 100 {lab=iout}
N -160 -100 -40 -100 {lab=vbp}
N -160 20 -40 20 {lab=vbpc}
N 0 -100 40 -100 {lab=vdd}
N 0 20 40 20 {lab=vdd}
C {iopin.sym} 160 -40 0 0 {name=p1 lab=x}
C {opin.sym} 160 100 0 0 {name=p2 lab=iout}
C {ipin.sym} -160 -100 0 0 {name=p3 lab=vbp}
C {ipin.sym} -160 20 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -160 -240 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 40 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 20 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -150 0 1 {name=l3 sig_type=std_logic lab=fs}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=20e-6 l=30.75e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
T {400 ohm, 64 mV at 160 uA, for the IF noise
and match. No more fits at ss, 1.08 V, 100 C,
where IF and the cascode each keep 0.05 V
beyond their saturation edges over a ring-bias
diode at 0.61 V. x sits near vdd - 0.24 V.
20 um wide for the match between mirrors.
Body on vdd, since the cell has no vss.} 200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=M1 l=1u w=1600u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X ad=304p as=307p pd=1660.8u ps=1681.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {IF. 160 fingers of 10/1 against 44 in the
bias replica, so 160 uA from its 44 uA, the
ring's 100 uA and the tail's 60 uA.
10 um is the widest finger that the kit's
model covers.
Weak inversion keeps Vdsat small, and the
large gate keeps 1/f and mismatch down.} 200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 20 0 0 {name=M2 l=0.5u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X ad=152p as=155p pd=830.4u ps=851u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {Cascode. 80 fingers of 10/0.5, so its
source x sits one Vsg over vbpc. Wide,
so its gm swamps the IF output
conductance at x, and deep in weak
inversion, which saves 7 mV of Vdsat
against 40 fingers at 100 C.} 200 0 0 0 0.2 0.2 {}
