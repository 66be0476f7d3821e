* Linear-region drain current of 2 um wide devices, P current taken at its source
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 vlin=0.05

vdn dn 0 {vlin}
vgn gn 0 {vdd}
xn dn gn sn 0 sg13_lv_nmos w=2u l=0.13u
vsn sn 0 0

vsp sp 0 {vdd}
vdp dp 0 {vdd-vlin}
vgp gp 0 0
xp dp gp sp sp sg13_lv_pmos w=2u l=0.13u

.control
set num_threads=1
op
let id_n = i(vsn)
let id_p = -i(vsp)
let mobility_ratio = id_n / id_p
print id_n id_p mobility_ratio
.endc
.end
