core_ratio: HP replica against the HP cell at one gate bias

.param vgate=0.45

VTAPHP tap_hp 0 {vdd}
VTAPLP tap_lp 0 {vdd}
VCG vcg 0 {vdd}
VCGRHP vcgrhp 0 {vdd}
VCGRLP vcgrlp 0 0
* the sense mirror's diode holds the replica drains about 0.5 V under the supply
VREPD repd 0 {vdd-0.5}
VGHP ghp 0 {vgate}
VGLP glp 0 0
VHPOFF hp_off 0 0
VLPOFF lp_off 0 {vdd}
VHOLDHP hold_hp 0 0
VHOLDLP hold_lp 0 {vdd}

xdut 0 tap_hp tap_hp tap_lp tap_lp vcg ghp ghp glp glp
+ xhp_p xhp_n xlp_p xlp_n hp_off lp_off ghp glp vcgrhp vcgrlp hold_hp hold_lp repd xrhp xrlp pa_core

.control
set num_threads=1
set noaskquit
tran 1n 200n
meas tran icell avg i(VTAPHP) from=100n to=200n
meas tran irep avg i(VREPD) from=100n to=200n
let icell_ma = -icell*1e3
let irep_ma = -irep*1e3
let ratio_err_pct = 100*abs(icell/(8*irep) - 1)
if irep_ma lt 0.1
  let ratio_err_pct = 1000
end
echo "icell_ma = $&icell_ma"
echo "irep_ma = $&irep_ma"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
