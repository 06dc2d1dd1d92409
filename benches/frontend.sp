KENSA front end at the carrier

.include $ROOT/build/xschem/preamp.spice
.include $ROOT/build/xschem/buffer_chain.spice
.options method=gear reltol=1e-4

* Take the off-core preamplifier coil from the benches' network file
.include $ROOT/benches/network.spice

* Supply the front end, and its load from its own source
vdd vdd 0 {vdd}
vload load_supply 0 {vdd}

* Drive 0.25 Vpp EMF per side behind 50 ohm
vcarrier_p emf_p 0 dc 0 sin(0 0.125 836.5meg)
vcarrier_n emf_n 0 dc 0 sin(0 -0.125 836.5meg)
rsource_p emf_p in_p 50
rsource_n emf_n in_n 50

* Feed the reference current and hold active high
ipre vdd ibias_pre dc 100u
ractive vdd active 10k

* Load the pins as the top level does, 150 fF of pad and ESD a pin and 30 fF of coil line
cpad_in_p in_p 0 150f
cpad_in_n in_n 0 150f
cpad_coil_p pre_p 0 150f
cpad_coil_n pre_n 0 150f
cw_coil_p pre_p 0 30f
cw_coil_n pre_n 0 30f

* Place the front end
xpreamp in_p in_n pre_p pre_n ibias_pre active vdd 0 preamp
xcoil pre_p pre_n preamp_coil
xbuffer pre_p pre_n out_p out_n active vdd 0 buffer_chain

* Load each side with the segment driver inputs, 64 unit weights
xload_np drive_p out_p 0 0 sg13_lv_nmos w=83.2u l=0.13u ng=64
xload_pp drive_p out_p load_supply load_supply sg13_lv_pmos w=166.4u l=0.13u ng=64
xload_nn drive_n out_n 0 0 sg13_lv_nmos w=83.2u l=0.13u ng=64
xload_pn drive_n out_n load_supply load_supply sg13_lv_pmos w=166.4u l=0.13u ng=64

.control
save v(vdd) v(in_p) v(in_n) v(pre_p) v(pre_n) v(out_p) v(out_n) i(vdd)

* Run from the operating point
* The coupling capacitors start from the operating point without the carrier. The supply
* current settles to within 0.1% by about 25 ns, so only the last 16 periods are measured.
echo frontend: transient to 50 ns
tran 2p 50n
let period = 1/836.5e6
let periods = 16
let stop = 50n
let start = stop - periods*period
let begin = start - period
let failed = 0

* Read the supply level
meas tran supply avg v(vdd) from=$&start to=$&stop > /dev/null
let low = 0.1*supply
let middle = 0.5*supply
let high = 0.9*supply

* Measure the preamplifier swing and gain on each side
echo frontend: preamplifier over $&periods periods
let swing_p = -1
let swing_n = -1
let pin_p = -1
let pin_n = -1
meas tran swing_p pp v(pre_p) from=$&start to=$&stop > /dev/null
meas tran swing_n pp v(pre_n) from=$&start to=$&stop > /dev/null
meas tran pin_p pp v(in_p) from=$&start to=$&stop > /dev/null
meas tran pin_n pp v(in_n) from=$&start to=$&stop > /dev/null
if swing_p <= 0 or swing_n <= 0 or pin_p <= 0 or pin_n <= 0
  let failed = failed + 1
end
let preamp_vpp = swing_p
if swing_n < swing_p
  let preamp_vpp = swing_n
end
let gain_p = 20*log10(swing_p/pin_p)
let gain_n = 20*log10(swing_n/pin_n)
let preamp_gain_db = gain_p
if gain_n < gain_p
  let preamp_gain_db = gain_n
end

* Measure edges, duty and swing on each buffer output
echo frontend: buffer outputs over $&periods periods
let buffer_rise_ps = 0
let buffer_fall_ps = 0
let buffer_duty_pct = 50
let buffer_swing_pct = 1000
let side = 0
repeat 2
  if side = 0
    let wave = v(out_p)
  else
    let wave = v(out_n)
  end
  let level = wave gt middle
  let first = -1
  meas tran first when wave=$&middle rise=1 from=$&begin > /dev/null
  let edge = first
  repeat $&periods
    let margin = edge - period/2
    let rise = -1
    meas tran rise trig wave val=$&low rise=1 from=$&margin targ wave val=$&high rise=1 from=$&margin > /dev/null
    let down = -1
    meas tran down when wave=$&middle fall=1 from=$&edge > /dev/null
    let margin = down - period/2
    let fall = -1
    meas tran fall trig wave val=$&high fall=1 from=$&margin targ wave val=$&low fall=1 from=$&margin > /dev/null
    let next = -1
    meas tran next when wave=$&middle rise=1 from=$&down > /dev/null
    if rise <= 0 or fall <= 0 or down <= 0 or next <= 0
      let failed = failed + 1
    end
    if rise*1e12 > buffer_rise_ps
      let buffer_rise_ps = rise*1e12
    end
    if fall*1e12 > buffer_fall_ps
      let buffer_fall_ps = fall*1e12
    end
    let edge = next
  end
  let high_time = -1
  meas tran high_time integ level from=$&first to=$&edge > /dev/null
  let duty = 100*high_time/(edge - first)
  if abs(duty - 50) > abs(buffer_duty_pct - 50)
    let buffer_duty_pct = duty
  end
  let top = -1
  let bottom = 2
  meas tran top max wave from=$&start to=$&stop > /dev/null
  meas tran bottom min wave from=$&start to=$&stop > /dev/null
  let swing = 100*(top - bottom)/supply
  if swing < buffer_swing_pct
    let buffer_swing_pct = swing
  end
  if first <= 0 or high_time <= 0 or top <= 0
    let failed = failed + 1
  end
  let side = side + 1
end

* Average the supply current and check its drift
let current = 1
let current_early = 1
let current_late = 1
meas tran current avg i(vdd) from=$&start to=$&stop > /dev/null
let frontend_current_ma = -1e3*current
let late = stop - 5*period
let early = stop - 10*period
meas tran current_early avg i(vdd) from=$&early to=$&late > /dev/null
meas tran current_late avg i(vdd) from=$&late to=$&stop > /dev/null
if current >= 0 or current_early >= 0 or current_late >= 0
  let failed = failed + 1
end
let frontend_drift_pct = 100*abs(current_late - current_early)/abs(current_late)

* Print the figures
if failed > 0
  echo frontend: $&failed measurements failed so no figures are printed
else
  print preamp_vpp preamp_gain_db buffer_rise_ps buffer_fall_ps buffer_duty_pct buffer_swing_pct
  print frontend_current_ma frontend_drift_pct
end
.endc

.end
