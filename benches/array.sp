KENSA array: segment 5 against segments 0 to 4, drawn array alone
.param unit_current=300u

* Supplies and drains
Vvdd vdd 0 {vdd}
Vdrain_p drain_p 0 {vpa}
Vdrain_n drain_n 0 {vpa}

* Bias the gates from a unit diode at the high range's mean unit current
* The buffer keeps the gate feeds from loading the diode, so both runs see the same bias.
Ibias 0 diode {unit_current}
XMdiode diode diode 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
Ebias bias 0 diode 0 1

* Select segment 5 (select = 1) or segments 0 to 4 (select = 0)
Vselect select 0 0
Bhold_low hold_low 0 V = {vdd} * v(select)
Bhold_high hold_high 0 V = {vdd} * (1 - v(select))

* Feed every gate from the bias, and let the array's own switches hold the others at ground
Rgate_p0 bias gate_p0 100k
Rgate_p1 bias gate_p1 100k
Rgate_p2 bias gate_p2 100k
Rgate_p3 bias gate_p3 100k
Rgate_p4 bias gate_p4 100k
Rgate_p5 bias gate_p5 100k
Rgate_n0 bias gate_n0 100k
Rgate_n1 bias gate_n1 100k
Rgate_n2 bias gate_n2 100k
Rgate_n3 bias gate_n3 100k
Rgate_n4 bias gate_n4 100k
Rgate_n5 bias gate_n5 100k

xarray drain_p drain_n gate_p0 gate_p1 gate_p2 gate_p3 gate_p4 gate_p5
+ gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5
+ hold_low hold_low hold_low hold_low hold_low hold_high 0 output_array

.options method=gear
.dc Vselect 0 1 1

.control
run
let current_p = -i(vdrain_p)
let current_n = -i(vdrain_n)
if length(current_p) ne 2
  echo "array: the sweep gave no two points"
  quit 1
end
let segment5_p_ma = current_p[1] * 1e3
let segments04_p_ma = current_p[0] * 1e3
let segment5_n_ma = current_n[1] * 1e3
let segments04_n_ma = current_n[0] * 1e3
let step_p_db = 20 * log10(current_p[1] / current_p[0])
let step_n_db = 20 * log10(current_n[1] / current_n[0])
let step_db = step_p_db
if step_n_db lt step_p_db
  let step_db = step_n_db
end
let gate_bias_v = v(diode)[0]
print segment5_p_ma segments04_p_ma segment5_n_ma segments04_n_ma
print step_p_db step_n_db step_db gate_bias_v
.endc
.end
