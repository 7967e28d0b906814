#!/usr/bin/env python3
"""Front-end leaf sheets: megring_vi, megring_mirror and megring_bias."""

from sheet import Sheet, rppd_len

D = dict(
    pair_w=320, pair_l=4, pair_ng=32, rs=9800, rs_w=2,
    tail_wf=4, tail_l=10, tail_ng=47, ref_ng=10, rt=780, rt_w=4,
    if_wf=10, if_l=1, if_ng=147, rep_ng=11, rf=170, rf_w=20,
    cas_wf=10, cas_l=0.5, cas_ng=40, casrep_ng=4, rx=10800, rx_w=1,
    rfilt=20000, cfilt=20,
)
p = D

# V-TO-I
s = Sheet()
for kind, net, y in [("ipin", "vin", -400), ("ipin", "vref", -370), ("ipin", "vbn", -340),
                     ("opin", "xp", -310), ("opin", "xn", -280), ("iopin", "vss", -250)]:
    s.port(kind, net, y)
s.note("INPUT PAIR", 0, -470)
s.mos("nmos", "M1", "xn", "vin", "sn", "vss", p["pair_w"], p["pair_l"], p["pair_ng"],
      "W/L 80 in weak inversion, so Vgs stays near 0.30 V at ss and\\nthe tail keeps its margin at vin 0.6 V. Large area for 1/f.", x=0, y=-380)
s.mos("nmos", "M2", "xp", "vref", "sp", "vss", p["pair_w"], p["pair_l"], p["pair_ng"], "", x=400, y=-380)
s.res("R1", "sn", "sp", p["rs_w"], rppd_len(p["rs"], p["rs_w"]), "vss",
      f"{p['rs']/1000:.1f} kohm sets about 78 uA/V a side\\nwith gm R near 9 at tt, to centre the gain over corners.", x=200, y=-200)
s.note("SPLIT TAILS", 0, -90)
s.mos("nmos", "M3", "sn", "vbn", "tn", "vss", p["tail_wf"] * p["tail_ng"], p["tail_l"], p["tail_ng"],
      "47 fingers against 10 in the bias reference, so 4.7 x 10 uA.\\nL of 10 um because the vin-side drain follows vin.\\nNarrow 4 um fingers halve the gate on vbn, which only\\nthe 10 uA reference charges at power-up.", x=0, y=0)
s.mos("nmos", "M4", "sp", "vbn", "tp", "vss", p["tail_wf"] * p["tail_ng"], p["tail_l"], p["tail_ng"], "", x=400, y=0)
s.res("R2", "tn", "vss", p["rt_w"], rppd_len(p["rt"], p["rt_w"]), "vss",
      "About 37 mV of degeneration.", x=0, y=170)
s.res("R3", "tp", "vss", p["rt_w"], rppd_len(p["rt"], p["rt_w"]), "vss", "", x=400, y=170)
s.write("megring_vi", "frontend_sheets.py")

# MIRROR
s = Sheet()
for kind, net, y in [("iopin", "x", -400), ("opin", "iout", -370), ("ipin", "vbp", -340),
                     ("ipin", "vbpc", -310), ("iopin", "vdd", -280)]:
    s.port(kind, net, y)
rf_l = rppd_len(p["rf"], p["rf_w"])
s.res("R1", "vdd", "fs", p["rf_w"], rf_l, "vdd",
      "Only 25 mV of degeneration fits under x. Wide for the IF match.\\nBody on vdd because the cell has no vss pin.", x=0, y=-200)
s.mos("pmos", "M1", "x", "vbp", "fs", "vdd", p["if_wf"] * p["if_ng"], p["if_l"], p["if_ng"],
      f"IF, {p['if_ng']} fingers against {p['rep_ng']} in the bias replica.\\nWeak inversion, so it still holds its current with about\\n0.1 V across it. Large area for 1/f and the IF match.", x=0, y=-60)
s.mos("pmos", "M2", "iout", "vbpc", "x", "vdd", p["cas_wf"] * p["cas_ng"], p["cas_l"], p["cas_ng"],
      "Cascode, wide so its gm swamps the IF output\\nconductance at x. 40 fingers against 4 in the bias.", x=0, y=120)
s.note("IF AND CASCODE", -40, -270)
s.write("megring_mirror", "frontend_sheets.py")

# BIAS
s = Sheet()
for kind, net, y in [("ipin", "iref", -400), ("opin", "vbn", -370), ("opin", "vbp", -340),
                     ("opin", "vbpc", -310), ("iopin", "vdd", -280), ("iopin", "vss", -250)]:
    s.port(kind, net, y)
tail = dict(w=p["tail_wf"] * p["ref_ng"], l=p["tail_l"], ng=p["ref_ng"])
rref = p["rt"] * p["tail_ng"] / p["ref_ng"]
s.note("TAIL REFERENCE", -40, -230)
s.note("No self-bias loop. Every branch mirrors iref, so there is one operating point.", -40, -300)
s.mos("nmos", "M1", "iref", "vbn", "s1", "vss", tail["w"], tail["l"], tail["ng"],
      "Tail replica, 10 of the tail's 47 fingers.", x=0, y=0)
s.res("R1", "s1", "vss", p["rt_w"], rppd_len(rref, p["rt_w"]), "vss", "4.7 x the tail degeneration.", x=0, y=170)
s.res("R2", "iref", "vbn", 1, rppd_len(p["rfilt"], 1), "vss",
      "Filters bench noise off vbn. No DC current.", x=-160, y=-120)
s.cap("C1", "vbn", "vss", p["cfilt"], p["cfilt"], "", x=-160, y=60)

s.note("IF REPLICA", 360, -230)
rrep = p["rf"] * p["if_ng"] / p["rep_ng"]
s.res("R3", "vdd", "s2", 2, rppd_len(rrep, 2), "vss", f"{p['if_ng']}/{p['rep_ng']} x the IF degeneration.", x=400, y=-200)
s.mos("pmos", "M2", "x2", "vbp", "s2", "vdd", p["if_wf"] * p["rep_ng"], p["if_l"], p["rep_ng"],
      "Replica of IF under its own cascode, so it sees the\\nsame Vsd as IF and the ratio holds near triode.", x=400, y=-60)
s.mos("pmos", "M3", "vbp", "vbpc", "x2", "vdd", p["cas_wf"] * p["casrep_ng"], p["cas_l"], p["casrep_ng"], "", x=400, y=100)
s.mos("nmos", "M4", "vbp", "vbn", "s4", "vss", tail["w"], tail["l"], tail["ng"],
      "Runs near 11 uA at its higher drain voltage,\\nhence 11 replica fingers above.", x=400, y=260)
s.res("R4", "s4", "vss", p["rt_w"], rppd_len(rref, p["rt_w"]), "vss", "", x=400, y=420)

s.note("CASCODE GATE", 760, -230)
s.res("R5", "vdd", "x3", p["rx_w"], rppd_len(p["rx"], p["rx_w"]), "vss",
      f"10 uA x {p['rx']/1000:.1f} kohm puts x about 0.11 V under vdd.", x=800, y=-200)
s.mos("pmos", "M5", "vbpc", "vbpc", "x3", "vdd", p["cas_wf"] * p["casrep_ng"], p["cas_l"], p["casrep_ng"],
      "Cascode replica as a diode.", x=800, y=-60)
s.mos("nmos", "M6", "vbpc", "vbn", "s6", "vss", tail["w"], tail["l"], tail["ng"], "", x=800, y=100)
s.res("R6", "s6", "vss", p["rt_w"], rppd_len(rref, p["rt_w"]), "vss", "", x=800, y=260)
s.write("megring_bias", "frontend_sheets.py")
