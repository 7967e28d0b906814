megring ringsplit: one ring's frequency against its input current, five levels across full scale
.include build/xschem/megring_ringbias.spice
.include build/xschem/megring_stage.spice
.include build/xschem/megring_tap.spice
.include spice/megring_ring.spice

* DUT
xring iin rst_n t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vdd 0 megring_ring

* DRIVE
* The input current comes from the supply with 20 MOhm across it, and an ammeter reads what the ring takes.
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iring vsupply isrc PWL(0 88u 300n 88u 300.1n 90u 600n 90u 600.1n 95u 900n 95u 900.1n 100u 1200n 100u 1200.1n
+ 105u 1500n 105u 1500.1n 110u 1800n 110u)
riring vsupply isrc 20meg
vmeter isrc iin 0
vrst rstsrc 0 PWL(0 0 2n 0 2.1n {vdd})
rrst rstsrc rst_n 50

* NEXT STAGE
* Each tap sees the D pin of its sampler flip-flop, 1.42 fF in the kit's typical Liberty.
ctap0 t0 0 1.42f
ctap1 t1 0 1.42f
ctap2 t2 0 1.42f
ctap3 t3 0 1.42f
ctap4 t4 0 1.42f
ctap5 t5 0 1.42f
ctap6 t6 0 1.42f
ctap7 t7 0 1.42f
ctap8 t8 0 1.42f
ctap9 t9 0 1.42f
ctap10 t10 0 1.42f
ctap11 t11 0 1.42f
ctap12 t12 0 1.42f
ctap13 t13 0 1.42f
ctap14 t14 0 1.42f

* One wavefront, parked at node 0 as the start device leaves it.
.ic v(xring.n0)={vdd} v(xring.n1)={0} v(xring.n2)={vdd} v(xring.n3)={0} v(xring.n4)={vdd} v(xring.n5)={0}
.ic v(xring.n6)={vdd} v(xring.n7)={0} v(xring.n8)={vdd} v(xring.n9)={0} v(xring.n10)={vdd} v(xring.n11)={0}
.ic v(xring.n12)={vdd} v(xring.n13)={0} v(xring.n14)={vdd}

.control
set num_threads=1
save i(vmeter) v(vdd) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(xring.n7)
+ v(xring.n8) v(xring.n9) v(xring.n10) v(xring.n11) v(xring.n12) v(xring.n13) v(xring.n14)
tran 20p 1800n
rusage time

* RECORD
let iin = i(vmeter)
foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let r$stage = v(xring.n$stage)
end
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata ringsplit.dat iin vdd r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14
let steps = length(time)
echo "time_steps = $&steps"
.endc
.end
