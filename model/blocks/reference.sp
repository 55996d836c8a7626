* full chain at 0 dBm available, made as the hp_pae bench makes it

.param arf=0 frf=1.8e9

VEMF emf 0 {arf}
xsource emf rfin_p rfin_n rf_source frf={frf}
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit

* trim search: the centre tap carries both cells' drain current
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
  alterparam chp = $&trial
  reset
  op
  let iq = v(iq)
  if iq < 16m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam chp = $&code
alterparam hhalf = 1
alterparam arf = 0.3162
reset

tran 20p 500n 300n
let pload = (v(rfout_p)-v(rfout_n))^2/50
meas tran pout avg pload from=400n to=500n
meas tran ivpa avg i(VPA) from=400n to=500n
let pout_dbm = 10*log10(pout/1m)
let ivpa_ma = -ivpa*1e3
echo "reference $&code $&pout_dbm $&ivpa_ma"
.endc
