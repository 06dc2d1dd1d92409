KENSA quiet: whole circuit with active high and no carrier, after a common-mode kick
.include ../spice/kensa.spice
.include network.spice
.param code=63 range_hi=1 steady=1
.param fc=836.5e6
.include controls.spice

* Carrier pins terminated in 50 ohm a side, no carrier
rrf_p rf_in_p 0 50
rrf_n rf_in_n 0 50

* Whole circuit with bias_en tied to the code, off-core coil and network, 100 ohm load grounded at its midpoint
xdut rf_in_p rf_in_n coil_p coil_n out_p out_n code0 code1 code2 code3 code4 code5
+ code0 code1 code2 code3 code4 code5 range_hi active ibias vdd 0 kensa
xcoil coil_p coil_n preamp_coil
xnet out_p out_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

* Common-mode kick, 20 uA for 1 ns into both coil pins
ikick_p 0 coil_p pulse(0 20u 5n 100p 100p 0.9n)
ikick_n 0 coil_n pulse(0 20u 5n 100p 100p 0.9n)

.options method=gear

.control
save v(xdut.carrier_p) v(xdut.carrier_n) i(vvpa)

* Keep the step at 0.1 ns, so that Gear's damping of long steps cannot hide a mode near 300 MHz
echo quiet: transient to 250 ns from the operating point with active high, kick at 5 ns
tran 100p 250n 0 100p

* Swing of both buffer outputs and the output-stage current over the last 50 ns
let swing_p = -1
let swing_n = -1
let current = 1
meas tran swing_p pp v(xdut.carrier_p) from=200n to=250n > /dev/null
meas tran swing_n pp v(xdut.carrier_n) from=200n to=250n > /dev/null
meas tran current avg i(vvpa) from=200n to=250n > /dev/null

* Print the figures
if swing_p < 0 or swing_n < 0 or current = 1
  echo quiet: a measurement failed so no figures are printed
else
  let buffer_pp_mv = 1e3*swing_p
  if swing_n > swing_p
    let buffer_pp_mv = 1e3*swing_n
  end
  let vpa_ma = -1e3*current
  print buffer_pp_mv vpa_ma
end
.endc
.end
