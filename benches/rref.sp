Eldtick rref DC bench: R(code) and its temperature coefficient
.param code=0

* TOP held at V_REF; R = V/I is steadier than a current drive on the xhigh body
vtop top 0 0.4
vsup vdd 0 {vdd}
.include spice/rref.spice
xdut vdd 0 top trim0 trim1 trim2 trim3 trim4 trim5 rref

* static TRIM pins through 10k
vt0 tq0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 tq1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 tq2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 tq3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 tq4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 tq5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt0 tq0 trim0 10k
rt1 tq1 trim1 10k
rt2 tq2 trim2 10k
rt3 tq3 trim3 10k
rt4 tq4 trim4 10k
rt5 tq5 trim5 10k

.control
set num_threads=1

* every code at the corner's temperature
let code = 0
while code < 64
  alterparam code = $&code
  reset
  *@xhigh
  op
  echo "itop_code$&code = $&i(vtop)"
  let code = code + 1
end

* the default code over temperature
alterparam code = 38
reset
*@xhigh
option temp = -20
op
echo "itop_cold = $&i(vtop)"
option temp = 27
op
echo "itop_room = $&i(vtop)"
option temp = 85
op
echo "itop_hot = $&i(vtop)"
.endc
.end
