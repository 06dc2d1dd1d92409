KENSA idle: whole core with active low at code 0
.include ../spice/kensa.spice
.include network.spice
.param range_hi=0 carrier=0
.param fc=836.5e6

* Supplies, and the reference current from a source of its own, since it is the bench's
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vreference reference 0 {vdd}
iibias reference ibias 100u

* Control pins held low through logic-driver resistance, range from the row
vactive active_src 0 0
ractive active_src active 1k
vrange range_src 0 {vdd*range_hi}
rrange range_src range_hi 1k
vcode code_src 0 0
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rcode4 code_src code4 1k
rcode5 code_src code5 1k

* Carrier behind 50 ohm a side, running when carrier is 1
vrf_p rf_src_p 0 sin(0 {0.125*carrier} {fc})
vrf_n rf_src_n 0 sin(0 {-0.125*carrier} {fc})
rrf_p rf_src_p rf_in_p 50
rrf_n rf_src_n rf_in_n 50

* Whole circuit with bias_en tied to the code, off-core coil and network, 100 ohm load
xdut rf_in_p rf_in_n coil_p coil_n out_p out_n code0 code1 code2 code3 code4 code5
+ code0 code1 code2 code3 code4 code5 range_hi active ibias vdd 0 kensa
xcoil coil_p coil_n preamp_coil
xnet out_p out_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

.options method=gear

.control
save i(vvdd) i(vvpa)

* Run a transient, since a failed operating point silently becomes a transient one
echo idle: transient to 30 ns with active low
tran 20p 30n
let period = 1/836.5e6
let stop = 30n
let middle = stop - 8*period
let start = stop - 16*period

* Average both supplies over two windows of 8 periods each
let vdd_early = 1
let vdd_late = 1
let vpa_early = 1
let vpa_late = 1
meas tran vdd_early avg i(vvdd) from=$&start to=$&middle > /dev/null
meas tran vdd_late avg i(vvdd) from=$&middle to=$&stop > /dev/null
meas tran vpa_early avg i(vvpa) from=$&start to=$&middle > /dev/null
meas tran vpa_late avg i(vvpa) from=$&middle to=$&stop > /dev/null
let failed = 0
if vdd_early = 1 or vdd_late = 1 or vpa_early = 1 or vpa_late = 1
  let failed = 1
end
let early = -(vdd_early + vpa_early)
let late = -(vdd_late + vpa_late)

* Require the total to have settled within 1% and 1 nA between the windows
if abs(late - early) > 0.01*abs(late) + 1e-9
  echo idle: the supply current moved from $&early A to $&late A between the last two windows
  let failed = 1
end

* Print the figures
if failed > 0
  echo idle: the current was not measured or has not settled, so no figures are printed
else
  let idle_ua = 1e6*late
  let idle_vdd_ua = -1e6*vdd_late
  let idle_vpa_ua = -1e6*vpa_late
  print idle_ua idle_vdd_ua idle_vpa_ua
end
.endc
.end
