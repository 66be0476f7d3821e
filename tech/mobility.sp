* Linear-region drain current of sg13_lv_nmos and sg13_lv_pmos, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 vlin=0.05

* equal 1 um by 0.13 um devices, gate fully on, 50 mV across the channel
vdn dn 0 {vlin}
vgn gn 0 {vdd}
xn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u

vsp sp 0 {vdd}
vdp dp 0 {vdd-vlin}
vgp gp 0 0
xp dp gp sp sp sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
op
let id_n = -i(vdn)
let id_p = i(vdp)
let mobility_ratio = id_n / id_p
print id_n id_p mobility_ratio
.endc
.end
