bias_dac block testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.8 v12=1.2
.include build/xschem/bias_dac.spice

* supplies and reference
vv12 v12 0 {v12}
iiref 0 iref 50u
xref[0] iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xref[1] iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xref[2] iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xref[3] iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xref[4] iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xref[5] iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xref[6] iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xref[7] iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* code inputs
* the dc sweep sets the code through vcode, the transient through the pwl sources
vcode code 0 dc 0
vhsel hsel 0 dc 0
.func bit(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}
b5 a5 0 v = {v12} * bit(v(code), 5)
b4 a4 0 v = {v12} * bit(v(code), 4)
b3 a3 0 v = {v12} * bit(v(code), 3)
b2 a2 0 v = {v12} * bit(v(code), 2)
b1 a1 0 v = {v12} * bit(v(code), 1)
b0 a0 0 v = {v12} * bit(v(code), 0)
bh ah 0 v = {v12} * v(hsel)
vt5 s5 a5 dc 0 pwl(0 0 2u 0 2.0001u {v12} 4u {v12} 4.0001u 0 6u 0 6.0001u {v12})
vt4 s4 a4 dc 0 pwl(0 {v12} 2u {v12} 2.0001u 0 6u 0 6.0001u {v12})
vt3 s3 a3 dc 0 pwl(0 {v12} 2u {v12} 2.0001u 0 6u 0 6.0001u {v12})
vt2 s2 a2 dc 0 pwl(0 {v12} 2u {v12} 2.0001u 0 6u 0 6.0001u {v12})
vt1 s1 a1 dc 0 pwl(0 {v12} 2u {v12} 2.0001u 0 6u 0 6.0001u {v12})
vt0 s0 a0 dc 0 pwl(0 {v12} 2u {v12} 2.0001u 0 6u 0 6.0001u {v12})
vth sh ah dc 0 pwl(0 0 8u 0 8.0001u {v12})
rs5 s5 d5 500
rs4 s4 d4 500
rs3 s3 d3 500
rs2 s2 d2 500
rs1 s1 d1 500
rs0 s0 d0 500
rsh sh half 500

xdut v12 0 iref d5 d4 d3 d2 d1 d0 half out bias_dac

* cs gates through the bias resistor, and the replica gate
rgate out gate 5k
cgate gate 0 3p
crep out 0 0.4p

* cs stand-ins at the cell densities, drain at 1.2 V
vdcs dcs 0 1.2
vghp ghp 0 0.45
vglp glp 0 0.45
vdhp dcs dhp 0
vdlp dcs dlp 0
xhp[0] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[1] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[2] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[3] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[4] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[5] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[6] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[7] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[8] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xhp[9] dhp ghp 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xlp[0] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[1] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[2] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[3] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[4] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[5] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[6] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[7] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[8] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1
xlp[9] dlp glp 0 0 sg13_lv_nmos w=4.3u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(out) v(ghp) v(glp) i(vdhp) i(vdlp) i(vv12) v(code)

* target gate voltages (8.9 and 4.65 uA/um)
dc vghp 0.1 0.9 0.0005
meas dc vt_hp find v(ghp) when i(vdhp)=0.8m
dc vglp 0.1 0.9 0.0005
meas dc vt_lp find v(glp) when i(vdlp)=0.2m

* transfer curve, without and with the half element
dc vcode 0 63 1
let vo = v(out)
alter vhsel dc=1
dc vcode 0 63 1
let voh = v(out)
alter vhsel dc=0
let vo0 = dc3.vo
let pedestal_v = vo0[0]
let lsb = (vo0[63] - vo0[0]) / 63
let lsb_mv = lsb * 1e3
let step = vo0[1,63] - vo0[0,62]
let dnl = abs(step / lsb - 1)
let dnl_max_lsb = vecmax(dnl)
let half = (voh - vo0) / lsb
let half_lsb = mean(half)
let nhp = vo0 lt dc1.vt_hp
let nlp = vo0 lt dc2.vt_lp
let code_hp_target = mean(nhp) * length(nhp) - 1
let code_lp_target = mean(nlp) * length(nlp) - 1
let code_hp_exact = (dc1.vt_hp - pedestal_v) / lsb
let code_lp_exact = (dc2.vt_lp - pedestal_v) / lsb
set ped = "$&pedestal_v"
set lsbmv = "$&lsb_mv"
set dnlmax = "$&dnl_max_lsb"
set halflsb = "$&half_lsb"
set codehp = "$&code_hp_target"
set codelp = "$&code_lp_target"
set exacthp = "$&code_hp_exact"
set exactlp = "$&code_lp_exact"
set vthp = "$&dc1.vt_hp"
set vtlp = "$&dc2.vt_lp"
set lsbv = "$&lsb"

* code steps 31 to 32, 32 to 0, 0 to 63, then half on
tran 1n 10u
let vout = v(out)
let thr = 0.25 * $lsbv
meas tran vf1 avg v(out) from=3.9u to=4u
meas tran vf2 avg v(out) from=5.9u to=6u
meas tran vf3 avg v(out) from=7.9u to=8u
meas tran vf4 avg v(out) from=9.9u to=10u
let late1 = (abs(vout - vf1) gt thr) * (time gt 2u) * (time lt 4u) * (time - 2u)
let late2 = (abs(vout - vf2) gt thr) * (time gt 4u) * (time lt 6u) * (time - 4u)
let late3 = (abs(vout - vf3) gt thr) * (time gt 6u) * (time lt 8u) * (time - 6u)
let late4 = (abs(vout - vf4) gt thr) * (time gt 8u) * (time lt 10u) * (time - 8u)
let settle_ns = 1e9 * vecmax(late1 + late2 + late3 + late4)
meas tran iv12 avg i(vv12) from=3.5u to=4u
let i_v12_ua = -1e6 * iv12
set settle = "$&settle_ns"
set iv12 = "$&i_v12_ua"

* reference missing
alter iiref dc=0
tran 1n 2u
meas tran vout_iref0_v find v(out) at=2u

echo "pedestal_v = $ped"
echo "lsb_mv = $lsbmv"
echo "dnl_max_lsb = $dnlmax"
echo "half_lsb = $halflsb"
echo "vt_hp_v = $vthp"
echo "vt_lp_v = $vtlp"
echo "code_hp_target = $codehp"
echo "code_lp_target = $codelp"
echo "code_hp_exact = $exacthp"
echo "code_lp_exact = $exactlp"
echo "settle_ns = $settle"
echo "i_v12_ua = $iv12"
echo "vout_iref0_v = $&vout_iref0_v"
quit
.endc
.end
