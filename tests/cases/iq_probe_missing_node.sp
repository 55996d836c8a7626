iq_probe instance without its tap node
.include ../../benches/lib/iq_probe.spice

Vcentre centre 0 1.8
Rn n3 centre 1.91451
Rload_n n3 0 178.08549
Lp centre n4 2.42n
Rp n4 tap_p 1.91451
Rload_p tap_p 0 298.08549
xiq centre n3 n4 iq iq_probe

.control
set num_threads=1
op
let reading = v(iq)
echo iq_probe missing_node $&reading
.endc
.end
