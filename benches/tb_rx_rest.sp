Undriven receiver rest state testbench
.option num_threads=1

* pads open, as with the forwarded clock absent
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Rpadp inp 0 1g
Rpadn inn 0 1g
Xrx inp inn ibias outp outn vcm nbias vdd 0 cml_rx

* the presence divider and injector gate as the receiver's load
Xdiv outp outn nbias half halfb vdd 0 cml_div2
Cinj outp 0 20f
Cdummy outn 0 20f

.control
set num_threads=1
echo "tb_rx_rest: operating point of the undriven receiver"
op
let offset_mv = 1000*(v(xrx.gn) - v(xrx.gp))
let rest_mv = 1000*(v(outn) - v(outp))
let half_v = v(half)
echo "offset_mv = $&offset_mv"
echo "rest_mv = $&rest_mv"
echo "half_v = $&half_v"
quit
.endc

.end
