.subckt megring_sampler clk rst_n
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ a1 a0 b1 b0
+ q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ qa1 qa0 qb1 qb0
+ vdd vss

* CLOCK
xclkbuf clkb clk vdd vss sg13g2_buf_4

* TAPS
xff0 q0 clkb t0 rst_n vdd vss sg13g2_dfrbpq_1
xff1 q1 clkb t1 rst_n vdd vss sg13g2_dfrbpq_1
xff2 q2 clkb t2 rst_n vdd vss sg13g2_dfrbpq_1
xff3 q3 clkb t3 rst_n vdd vss sg13g2_dfrbpq_1
xff4 q4 clkb t4 rst_n vdd vss sg13g2_dfrbpq_1
xff5 q5 clkb t5 rst_n vdd vss sg13g2_dfrbpq_1
xff6 q6 clkb t6 rst_n vdd vss sg13g2_dfrbpq_1
xff7 q7 clkb t7 rst_n vdd vss sg13g2_dfrbpq_1
xff8 q8 clkb t8 rst_n vdd vss sg13g2_dfrbpq_1
xff9 q9 clkb t9 rst_n vdd vss sg13g2_dfrbpq_1
xff10 q10 clkb t10 rst_n vdd vss sg13g2_dfrbpq_1
xff11 q11 clkb t11 rst_n vdd vss sg13g2_dfrbpq_1
xff12 q12 clkb t12 rst_n vdd vss sg13g2_dfrbpq_1
xff13 q13 clkb t13 rst_n vdd vss sg13g2_dfrbpq_1
xff14 q14 clkb t14 rst_n vdd vss sg13g2_dfrbpq_1

* COUNTER BITS
xffa1 qa1 clkb a1 rst_n vdd vss sg13g2_dfrbpq_1
xffa0 qa0 clkb a0 rst_n vdd vss sg13g2_dfrbpq_1
xffb1 qb1 clkb b1 rst_n vdd vss sg13g2_dfrbpq_1
xffb0 qb0 clkb b0 rst_n vdd vss sg13g2_dfrbpq_1

* WIRE LOADS
* Estimated, for the local clock net across the 19 flip-flops.
cwclkb clkb vss 50f
.ends megring_sampler
