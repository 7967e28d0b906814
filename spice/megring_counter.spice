.subckt megring_counter tap rst_n a1 a0 b1 b0 vdd vss

* CLOCKS
* B counts on the falling edge of the tap, half a turn after A.
xclkinv tapb tap vdd vss sg13g2_inv_1

* COUNTER A
xffa1 a1 a1b tap a0 rst_n vdd vss sg13g2_dfrbp_1
xffa0 a0 a0b tap a1b rst_n vdd vss sg13g2_dfrbp_1

* COUNTER B
xffb1 b1 b1b tapb b0 rst_n vdd vss sg13g2_dfrbp_1
xffb0 b0 b0b tapb b1b rst_n vdd vss sg13g2_dfrbp_1
.ends megring_counter
