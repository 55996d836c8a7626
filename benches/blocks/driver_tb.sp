driver block testbench, 1.8 GHz drive into the HP and LP gate loads
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/driver.spice
.option method=gear reltol=1e-4
.temp 27

.param v12=1.2 pin_dbm=0 hp_on=1 lp_on=0
.param amp={sqrt(0.2*pwr(10, pin_dbm/10))}

* supplies and reference
vv12 v12 0 {v12}
vpa vpa 0 1.2
vgbias gbias 0 0.45
iref v12 iref 50u
ehp hp_on 0 v12 0 {hp_on}
elp lp_on 0 v12 0 {lp_on}

* 50 ohm per side source, rf starts after the bias settles
vsp srcp 0 dc 0 ac 1 sin(0 {amp} 1.8g 0.1u)
vsn srcn 0 dc 0 ac 1 180 sin(0 {-amp} 1.8g 0.1u)
rsp srcp rfin_p 50
rsn srcn rfin_n 50

xdut rfin_p rfin_n iref hp_on lp_on hpout_p hpout_n lpout_p lpout_n v12 0 driver

* hp cell input, per side
xchp_p hpout_p hpg_p cap_cmim w=73u l=73u m=1
xchp_n hpout_n hpg_n cap_cmim w=73u l=73u m=1
xmhp_p vpa hpg_p 0 0 sg13_lv_nmos w=900u l=0.13u ng=180 m=1
xmhp_n vpa hpg_n 0 0 sg13_lv_nmos w=900u l=0.13u ng=180 m=1
xrhp_p gbias hpg_p 0 rppd w=1u l=19u b=0 m=1
xrhp_n gbias hpg_n 0 rppd w=1u l=19u b=0 m=1

* lp cell input, per side
xclp_p lpout_p lpg_p cap_cmim w=51.6u l=51.6u m=1
xclp_n lpout_n lpg_n cap_cmim w=51.6u l=51.6u m=1
xmlp_p vpa lpg_p 0 0 sg13_lv_nmos w=430u l=0.13u ng=86 m=1
xmlp_n vpa lpg_n 0 0 sg13_lv_nmos w=430u l=0.13u ng=86 m=1
xrlp_p gbias lpg_p 0 rppd w=1u l=19u b=0 m=1
xrlp_n gbias lpg_n 0 rppd w=1u l=19u b=0 m=1

.control
set num_threads=1
save v(rfin_p) v(rfin_n) v(hpout_p) v(hpout_n) v(lpout_p) v(lpout_n) v(hpg_p) v(hpg_n) v(lpg_p) v(lpg_n)
+ v(xdut.hp_gate_p) v(xdut.lp_gate_p) v(xdut.hp_gate_n) v(xdut.lp_gate_n) i(vv12) v(v12)
let tstop = 0.4u
let tmeas = 0.4u - 10/1.8g
let failed = 0

* two runs: hp slice on, then lp slice on
foreach mode 1 2
  if $mode = 2
    alter ehp gain=0
    alter elp gain=1
  end
  ac lin 1 1.8g 1.8g
  let s11_db = db(v(rfin_p) - v(rfin_n) - 1)
  if $mode = 1
    set s11_db_hp = "$&s11_db"
  else
    set s11_db_lp = "$&s11_db"
  end

  tran 10p 0.4u 0 10p
  let ivdd = -i(vv12) v(v12)
  let tend = time[length(time) - 1]
  if tend < tstop*0.999
    echo "transient stopped at $&tend"
    let failed = 1
  end
  meas tran idle avg ivdd from=0.08u to=0.1u
  meas tran drive avg ivdd from=$&tmeas to=$&tstop
  meas tran gmax max v(hpg_p) from=$&tmeas to=$&tstop
  meas tran gmin min v(hpg_p) from=$&tmeas to=$&tstop
  let hp_gate_peak_v = (gmax - gmin)/2
  meas tran gmax max v(lpg_p) from=$&tmeas to=$&tstop
  meas tran gmin min v(lpg_p) from=$&tmeas to=$&tstop
  let lp_gate_peak_v = (gmax - gmin)/2
  meas tran gmax max v(hpout_p) from=$&tmeas to=$&tstop
  meas tran gmin min v(hpout_p) from=$&tmeas to=$&tstop
  let hp_out_peak_v = (gmax - gmin)/2
  meas tran gmax max v(lpout_p) from=$&tmeas to=$&tstop
  meas tran gmin min v(lpout_p) from=$&tmeas to=$&tstop
  let lp_out_peak_v = (gmax - gmin)/2
  meas tran gmax max v(rfin_p) from=$&tmeas to=$&tstop
  meas tran gmin min v(rfin_p) from=$&tmeas to=$&tstop
  let rfin_peak_v = (gmax - gmin)/2

  * device stress over the whole rf window
  let stress = 0
  let s1 = abs(v(hpout_p) - v(xdut.hp_gate_p))
  let s2 = abs(v(hpout_n) - v(xdut.hp_gate_n))
  let s3 = abs(v(lpout_p) - v(xdut.lp_gate_p))
  let s4 = abs(v(lpout_n) - v(xdut.lp_gate_n))
  let s5 = abs(v(hpout_p))
  let s6 = abs(v(hpout_n))
  let s7 = abs(v(lpout_p))
  let s8 = abs(v(lpout_n))
  let s9 = abs(v(xdut.hp_gate_p))
  let s10 = abs(v(xdut.lp_gate_p))
  let s11 = abs(v(v12) - v(hpout_p))
  let s12 = abs(v(v12) - v(lpout_p))
  foreach pair s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12
    meas tran peak max $pair from=0.1u to=$&tstop
    if peak > stress
      let stress = peak
    end
  end

  if $mode = 1
    let hp_gate_peak_v_hp = hp_gate_peak_v
    set hp_gate_peak_v_hp = "$&hp_gate_peak_v_hp"
    let i_v12_hp_ma = drive*1e3
    set i_v12_hp_ma = "$&i_v12_hp_ma"
    let i_v12_hp_idle_ma = idle*1e3
    set i_v12_hp_idle_ma = "$&i_v12_hp_idle_ma"
    let lp_off_out_peak_v = lp_out_peak_v
    set lp_off_out_peak_v = "$&lp_off_out_peak_v"
    let lp_off_gate_peak_v = lp_gate_peak_v
    set lp_off_gate_peak_v = "$&lp_off_gate_peak_v"
    let hp_out_peak_v_hp = hp_out_peak_v
    set hp_out_peak_v_hp = "$&hp_out_peak_v_hp"
    let lv_peak_v_hp = stress
    set lv_peak_v_hp = "$&lv_peak_v_hp"
    let rfin_peak_v_hp = rfin_peak_v
    set rfin_peak_v_hp = "$&rfin_peak_v_hp"
  else
    let lp_gate_peak_v_lp = lp_gate_peak_v
    set lp_gate_peak_v_lp = "$&lp_gate_peak_v_lp"
    let i_v12_lp_ma = drive*1e3
    set i_v12_lp_ma = "$&i_v12_lp_ma"
    let i_v12_lp_idle_ma = idle*1e3
    set i_v12_lp_idle_ma = "$&i_v12_lp_idle_ma"
    let hp_off_out_peak_v = hp_out_peak_v
    set hp_off_out_peak_v = "$&hp_off_out_peak_v"
    let hp_off_gate_peak_v = hp_gate_peak_v
    set hp_off_gate_peak_v = "$&hp_off_gate_peak_v"
    let lp_out_peak_v_lp = lp_out_peak_v
    set lp_out_peak_v_lp = "$&lp_out_peak_v_lp"
    let lv_peak_v_lp = stress
    set lv_peak_v_lp = "$&lv_peak_v_lp"
    let rfin_peak_v_lp = rfin_peak_v
    set rfin_peak_v_lp = "$&rfin_peak_v_lp"
  end
end

if failed > 0
  set hp_gate_peak_v_hp = 0
  set lp_gate_peak_v_lp = 0
end
echo "hp_gate_peak_v = $hp_gate_peak_v_hp"
echo "lp_gate_peak_v = $lp_gate_peak_v_lp"
echo "i_v12_hp_ma = $i_v12_hp_ma"
echo "i_v12_hp_idle_ma = $i_v12_hp_idle_ma"
echo "i_v12_lp_ma = $i_v12_lp_ma"
echo "i_v12_lp_idle_ma = $i_v12_lp_idle_ma"
echo "hp_out_peak_v = $hp_out_peak_v_hp"
echo "lp_out_peak_v = $lp_out_peak_v_lp"
echo "lp_off_out_peak_v = $lp_off_out_peak_v"
echo "lp_off_gate_peak_v = $lp_off_gate_peak_v"
echo "hp_off_out_peak_v = $hp_off_out_peak_v"
echo "hp_off_gate_peak_v = $hp_off_gate_peak_v"
echo "rfin_peak_v_hp = $rfin_peak_v_hp"
echo "s11_db_hp = $s11_db_hp"
echo "s11_db_lp = $s11_db_lp"
echo "lv_peak_v_hp = $lv_peak_v_hp"
echo "lv_peak_v_lp = $lv_peak_v_lp"
.endc
.end
