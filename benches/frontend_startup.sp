KENSA front end start-up on active

.include $ROOT/build/xschem/preamp.spice
.include $ROOT/build/xschem/buffer_chain.spice
.options method=gear reltol=1e-4

* Take the off-core preamplifier coil from the benches' network file
.include $ROOT/benches/network.spice

* Supply the buffer, the preamplifier, the load and the reference from separate sources
* The buffer, preamplifier and load sources serve to read their currents while active is low.
vdd vdd 0 {vdd}
vpre pre_supply 0 {vdd}
vload load_supply 0 {vdd}
vreference reference_supply 0 {vdd}

* Drive 0.25 Vpp EMF per side behind 50 ohm
vcarrier_p emf_p 0 dc 0 sin(0 0.125 836.5meg)
vcarrier_n emf_n 0 dc 0 sin(0 -0.125 836.5meg)
rsource_p emf_p in_p 50
rsource_n emf_n in_n 50

* Feed the reference current and raise active at 5 ns with a 100 ps edge
ipre reference_supply ibias_pre dc 100u
venable enable 0 pwl(0 0 5n 0 5.1n {vdd})
ractive enable active 1k

* Load the pins as the top level does, 150 fF of pad and ESD a pin and 30 fF of coil line
cpad_in_p in_p 0 150f
cpad_in_n in_n 0 150f
cpad_coil_p pre_p 0 150f
cpad_coil_n pre_n 0 150f
cw_coil_p pre_p 0 30f
cw_coil_n pre_n 0 30f

* Place the front end
xpreamp in_p in_n pre_p pre_n ibias_pre active pre_supply 0 preamp
xcoil pre_p pre_n preamp_coil
xbuffer pre_p pre_n out_p out_n active vdd 0 buffer_chain

* Load each side with the segment driver inputs, 64 unit weights
xload_np drive_p out_p 0 0 sg13_lv_nmos w=83.2u l=0.13u ng=64
xload_pp drive_p out_p load_supply load_supply sg13_lv_pmos w=166.4u l=0.13u ng=64
xload_nn drive_n out_n 0 0 sg13_lv_nmos w=83.2u l=0.13u ng=64
xload_pn drive_n out_n load_supply load_supply sg13_lv_pmos w=166.4u l=0.13u ng=64

.control
save v(vdd) v(out_p) v(out_n) i(vpre) i(vdd) i(vload)

echo frontend_startup: transient to 80 ns with active rising at 5 ns
tran 2p 80n
let period = 1/836.5e6
let rising = 5n
let stop = 80n
let windows = floor((stop - rising)/period)

* Read the supply level and the currents while off
meas tran supply avg v(vdd) from=1n to=4n > /dev/null
let low = 0.1*supply
let middle = 0.5*supply
let high = 0.9*supply
let off_current = 1
let buffer_current = 1
let load_current = 1
meas tran off_current avg i(vpre) from=1n to=4n > /dev/null
meas tran buffer_current avg i(vdd) from=1n to=4n > /dev/null
meas tran load_current avg i(vload) from=1n to=4n > /dev/null
let preamp_off_ua = -1e6*off_current
let buffer_off_ua = -1e6*buffer_current
let load_off_ua = -1e6*load_current

* Check each carrier period after active rises
* A period is good when both outputs pass 10% and 90% of the supply with a duty cycle
* between 45% and 55%. Start-up ends with the last period that is not good, because the
* buffer already toggles on carrier feedthrough while the preamplifier is off.
echo frontend_startup: checking $&windows periods
let level_p = v(out_p) gt middle
let level_n = v(out_n) gt middle
let last_bad = -1
let failed = 0
let k = 0
repeat $&windows
  let from = rising + k*period
  let to = from + period
  let top_p = -1
  let top_n = -1
  let bottom_p = 2
  let bottom_n = 2
  let high_p = -1
  let high_n = -1
  meas tran top_p max v(out_p) from=$&from to=$&to > /dev/null
  meas tran top_n max v(out_n) from=$&from to=$&to > /dev/null
  meas tran bottom_p min v(out_p) from=$&from to=$&to > /dev/null
  meas tran bottom_n min v(out_n) from=$&from to=$&to > /dev/null
  meas tran high_p integ level_p from=$&from to=$&to > /dev/null
  meas tran high_n integ level_n from=$&from to=$&to > /dev/null
  if top_p < 0 or top_n < 0 or high_p < 0 or high_n < 0
    let failed = failed + 1
  end
  let duty_p = 100*high_p/period
  let duty_n = 100*high_n/period
  let good = 1
  if top_p < high or top_n < high or bottom_p > low or bottom_n > low
    let good = 0
  end
  if abs(duty_p - 50) > 5 or abs(duty_n - 50) > 5
    let good = 0
  end
  if good = 0
    let last_bad = k
  end
  let k = k + 1
end

* Print the figures
if failed > 0 or off_current = 1 or buffer_current = 1 or load_current = 1
  echo frontend_startup: $&failed measurements failed so no figures are printed
else
  if last_bad = windows - 1
    echo frontend_startup: the buffer output is not settled by the end of the run
  else
    let frontend_start_ns = 1e9*(last_bad + 1)*period
    print frontend_start_ns preamp_off_ua buffer_off_ua load_off_ua
  end
end
.endc

.end
