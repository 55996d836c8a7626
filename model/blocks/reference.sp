* full chain at 0 dBm available, made as the hp_pae bench makes it

.param arf=0 frf=1.8e9

* 50 ohm a side, so 0 dBm available is 0.447 V of source voltage a side
VRFP srcp 0 SIN(0 {arf} {frf})
VRFN srcn 0 SIN(0 {-arf} {frf})
RSP srcp rfin_p 50
RSN srcn rfin_n 50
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
  let iq = (v(vpa) - v(xdut.xtransformer.n3))/2.74 + (v(vpa) - v(xdut.xtransformer.n4))/2.74
  if iq < 16m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam chp = $&code
alterparam hhalf = 1
alterparam arf = 0.4472
reset

tran 20p 500n 300n
let pload = (v(rfout_p)-v(rfout_n))^2/50
meas tran pout avg pload from=400n to=500n
meas tran ivpa avg i(VPA) from=400n to=500n
let pout_dbm = 10*log10(pout/1m)
let ivpa_ma = -ivpa*1e3
echo "reference $&code $&pout_dbm $&ivpa_ma"
.endc
