sense block testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
* with both currents at zero the first transient step fails at the default abstol
.option abstol=1e-10
.param vdd=1.8 v12=1.2
.include build/xschem/sense.spice

* supplies and reference
vvpa vpa 0 {vdd}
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

* replica stand-in
irep repd 0 dc 2m

* controls, strobe high in the second half of each 1 us bit
vson son0 0 dc {v12}
rson son0 sense_on 500
vstb stb0 0 pulse(0 {v12} 0.5u 100p 100p 0.5u 1u)
rstb stb0 strobe 500

xdut vpa v12 0 repd iref sense_on strobe cmp sense
ccmp cmp 0 20f

.control
set num_threads=1
save v(cmp) v(strobe) v(v12) i(vvpa) i(vv12)

* trip point by bisection, one strobe a trial
set lo = 1.96e-3
set hi = 2.04e-3
repeat 10
  let mid = ($lo + $hi) / 2
  alter irep dc = $&mid
  tran 0.1n 0.56u
  meas tran cmp_at find v(cmp) at=0.56u
  if cmp_at > 0.6
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  destroy all
end
let trip = ($lo + $hi) / 2
let trip_ma = trip * 1e3
let trip_err_pct = 100 * (trip / 2e-3 - 1)
set tripma = "$&trip_ma"
set triperr = "$&trip_err_pct"

* decision delay and hold at 1% below the trip point, currents while on
alter irep dc = 1.98m
tran 0.1n 1.2u
let vhalf = v(v12)[0] / 2
meas tran tstb when v(strobe)=$&vhalf rise=1
meas tran tcmp when v(cmp)=$&vhalf rise=1 from=0.5u
let cmp_delay_ns = 1e9 * (tcmp - tstb)
meas tran cmp_early find v(cmp) at=0.55u
meas tran cmp_late find v(cmp) at=0.99u
meas tran cmp_low find v(cmp) at=1.1u
meas tran ivpa avg i(vvpa) from=0 to=1u
meas tran iv12 avg i(vv12) from=0 to=1u
let i_vpa_ua = -1e6 * ivpa - 1980
let i_v12_ua = -1e6 * iv12
set delay = "$&cmp_delay_ns"
set early = "$&cmp_early"
set late = "$&cmp_late"
set low = "$&cmp_low"
set ivpaon = "$&i_vpa_ua"
set iv12on = "$&i_v12_ua"
destroy all

* 1% above: CMP must stay low
alter irep dc = 2.02m
tran 0.1n 1u
meas tran cmp_above find v(cmp) at=0.99u
set above = "$&cmp_above"
destroy all

* reference and replica both at zero
alter irep dc = 0
alter iiref dc = 0
tran 0.1n 1u
meas tran cmp_zero find v(cmp) at=0.99u
set zero = "$&cmp_zero"
destroy all

* block off
alter iiref dc = 50u
alter vson dc = 0
tran 0.1n 2u
meas tran ivpaoff avg i(vvpa) from=1u to=2u
meas tran iv12off avg i(vv12) from=1u to=2u
let i_vpa_off_na = -1e9 * ivpaoff
let i_v12_off_na = -1e9 * iv12off
set ivpaoff = "$&i_vpa_off_na"
set iv12off = "$&i_v12_off_na"

echo "trip_ma = $tripma"
echo "trip_err_pct = $triperr"
echo "cmp_delay_ns = $delay"
echo "cmp_at_50ns_v = $early"
echo "cmp_held_v = $late"
echo "cmp_reset_v = $low"
echo "cmp_above_v = $above"
echo "cmp_zero_v = $zero"
echo "i_vpa_ua = $ivpaon"
echo "i_v12_ua = $iv12on"
echo "i_vpa_off_na = $ivpaoff"
echo "i_v12_off_na = $iv12off"
quit
.endc
.end
