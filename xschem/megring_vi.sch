v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SPLIT-TAIL V-TO-I} -160 -330 0 0 0.4 0.4 {}
T {vd = vin - vref moves a current through R1 from one side to the other.
xp is the vref side's drain and feeds ring P, so ring P speeds up as vin rises.} -160 -290 0 0 0.2 0.2 {}
N 0 -200 0 -130 {lab=xn}
N 320 -200 320 -130 {lab=xp}
N -160 -100 -40 -100 {lab=vin}
N 360 -100 480 -100 {lab=vref}
N 0 -70 0 -10 {lab=sn}
N 0 -10 0 30 {lab=sn}
N 320 -70 320 -10 {lab=sp}
N 320 -10 320 30 {lab=sp}
N 0 -10 130 -10 {lab=sn}
N 190 -10 320 -10 {lab=sp}
N -160 60 -40 60 {lab=vbn}
N 360 60 420 60 {lab=vbn}
N 0 90 0 120 {lab=tn}
N 320 90 320 120 {lab=tp}
N 0 180 0 220 {lab=vss}
N 320 180 320 220 {lab=vss}
N -160 220 0 220 {lab=vss}
N 0 220 320 220 {lab=vss}
N 0 -100 40 -100 {lab=vss}
N 280 -100 320 -100 {lab=vss}
N 0 60 40 60 {lab=vss}
N 280 60 320 60 {lab=vss}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=vin}
C {ipin.sym} 480 -100 0 1 {name=p2 lab=vref}
C {ipin.sym} -160 60 0 0 {name=p3 lab=vbn}
C {opin.sym} 320 -200 0 0 {name=p4 lab=xp}
C {opin.sym} 0 -200 0 0 {name=p5 lab=xn}
C {iopin.sym} -160 220 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 -40 0 0 {name=l2 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 -40 0 1 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 105 0 0 {name=l4 sig_type=std_logic lab=tn}
C {lab_pin.sym} 320 105 0 1 {name=l5 sig_type=std_logic lab=tp}
C {lab_pin.sym} 40 -100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M1 l=6u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=60.8p as=63.8p pd=332.2u ps=352.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -100 0 1 {name=M2 l=6u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=60.8p as=63.8p pd=332.2u ps=352.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {Pair, W/L 53 in 32 fingers of 10/6.
Weak inversion keeps Vgs near 0.3 V at ss.
6 um rather than 4 lowers the pair's output
conductance, which bent the top of the line
once x moved down, and gives the vin-side
pair 9 Ut at vin = 0.8 V.} 520 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 -10 3 0 {name=R1 w=2e-6 l=64.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {8.4 kohm between the sources. It sets the
transconductance, since gm R is large, and the
gain over corners follows rppd. The typical gain
sits near 145 MHz/V, so the signal stands over
the noise of the mirrors and rings behind it.} 520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=M3 l=25u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X ad=45.6p as=46.8p pd=262.8u ps=271.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 1 {name=M4 l=25u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X ad=45.6p as=46.8p pd=262.8u ps=271.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {Tails, 60 fingers of 4/25 against 10 in the
bias reference, so 60 uA each. The pair swings
y = +-0.15 of its tail, which keeps its cubic
small where gm R is lowest (ff_hot). The vin-side
drain follows vin, so the tail's output conductance
adds a current to ring N alone, which the rings'
curvature turns into a differential quadratic.
25 um cuts that split against 10 um more than any
degeneration that fits. A longer tail puts more
gate on vbn, which the bias charges at start-up.} 520 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R2 w=4e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=R3 w=4e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {650 ohm, 39 mV of tail degeneration. At 25 um
the tail's own Vds buys more output resistance
than degeneration does, so the headroom goes to
Vds. The tail keeps 0.055 V beyond its edge at
ss, 1.08 V, 100 C.} 520 210 0 0 0.2 0.2 {}
