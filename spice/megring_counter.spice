.subckt megring_counter tap rst_n a1 a0 b1 b0 vdd vss

* CLOCKS
* The input buffer sits at tap 0's sampler input and drives the counter's four clock pins and their wire, so
* tap 0 carries one buf_1 input (2.3 fF) more than the other taps rather than an inverter, two clock pins and
* 3 fF of wire (11.5 fF), which delayed its edges past tap 1's opposite edges on the faster ring at ss_cold.
xclkbuf tapa tap vdd vss sg13g2_buf_1
* B counts on the falling edge of the tap, half a turn after A.
xclkinv tapb tapa vdd vss sg13g2_inv_1

* COUNTER A
xffa1 a1 a1b tapa a0 rst_n vdd vss sg13g2_dfrbp_1
xffa0 a0 a0b tapa a1b rst_n vdd vss sg13g2_dfrbp_1

* COUNTER B
xffb1 b1 b1b tapb b0 rst_n vdd vss sg13g2_dfrbp_1
xffb0 b0 b0b tapb b1b rst_n vdd vss sg13g2_dfrbp_1

* WIRE LOADS
* Estimated: the counter sits beside its sampler, about 20 um from the input buffer.
cwtapa tapa vss 3f
.ends megring_counter
