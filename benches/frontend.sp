megring frontend: bias, vi, both mirrors and both ring biases, DC sweep of vd over full scale
.include build/xschem/megring_mirror.spice
.include build/xschem/megring_ringbias.spice

* FRONT END
xbias iref vbn vbp vbpc vdd 0 megring_bias
xvi vin vref vbn xp xn 0 megring_vi
xmirp xp irp vbp vbpc vdd megring_mirror
xmirn xn irn vbp vbpc vdd megring_mirror

* RING BIASES
* Each mirror drives the ring's own bias through an ammeter.
vmeterp irp iinp 0
vmetern irn iinn 0
xringbiasp iinp vspp vdd 0 megring_ringbias
xringbiasn iinn vspn vdd 0 megring_ringbias

* DRIVE
* Supply through 1 Ohm, vin through 10 kOhm, vref through 1 kOhm, iref as 10 uA.
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vinsrc vinsrc 0 0.7
rin vinsrc vin 10k
vrefsrc vrefsrc 0 0.7
rref vrefsrc vref 1k
iiref vsupply iref 10u
riref vsupply iref 20meg

.control
set num_threads=1
save v(vin) v(vref) v(xp) v(xn) i(vmeterp) i(vmetern)
+ @n.xmirp.xm1.nsg13_lv_pmos[vsat] @n.xmirn.xm1.nsg13_lv_pmos[vsat]
+ @n.xmirp.xm2.nsg13_lv_pmos[vsat] @n.xmirn.xm2.nsg13_lv_pmos[vsat]
+ @n.xvi.xm3.nsg13_lv_nmos[vsat] @n.xvi.xm1.nsg13_lv_nmos[vsat]
+ @n.xbias.xm8.nsg13_lv_nmos[ids] @n.xbias.xm9.nsg13_lv_nmos[ids]
dc vinsrc 0.6 0.8 0.01
rusage time

* RECORD
* Headroom is Vds beyond each device's saturation edge, from the PSP operating point. The start-up
* devices M8 and M9 must carry nothing here.
let vd = v(vin) - v(vref)
let idiff = i(vmeterp) - i(vmetern)
let if_p = @n.xmirp.xm1.nsg13_lv_pmos[vsat]
let if_n = @n.xmirn.xm1.nsg13_lv_pmos[vsat]
let cascode_p = @n.xmirp.xm2.nsg13_lv_pmos[vsat]
let cascode_n = @n.xmirn.xm2.nsg13_lv_pmos[vsat]
let tail = @n.xvi.xm3.nsg13_lv_nmos[vsat]
let pair = @n.xvi.xm1.nsg13_lv_nmos[vsat]
let iring = i(vmeterp) + i(vmetern)
let kick = abs(@n.xbias.xm8.nsg13_lv_nmos[ids]) + abs(@n.xbias.xm9.nsg13_lv_nmos[ids])
let xp = v(xp)
let xn = v(xn)
set wr_singlescale
set wr_vecnames
wrdata frontend.dat vd idiff iring if_p if_n cascode_p cascode_n tail pair xp xn kick
.endc
.end
