KENSA common-mode stability: preamplifier and output stage, single-ended ports for the mixed-mode two-ports
.include network.spice
.include ../spice/output_stage.spice
.param code=63 range_hi=1

* Code bits of the steady code
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* Segments on the drive port: the enabled ones, or every one at code 0
.param every={code < 0.5 ? 1 : 0}
.param on0={max(bit0, every)} on1={max(bit1, every)} on2={max(bit2, every)}
.param on3={max(bit3, every)} on4={max(bit4, every)} on5={max(bit5, every)}

* Supplies, bias current and steady control pins
* The pins are held at their levels from the start, because the operating point sets the bias of the two-ports.
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
iibias vdd ibias 100u
vactive active_src 0 {vdd}
ractive active_src active 1k
vrange range_src 0 {vdd*range_hi}
rrange range_src range_hi 1k
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vcode4 code4 0 {vdd*bit4}
vcode5 code5 0 {vdd*bit5}

* Preamplifier from the carrier port into the coil and buffer chain, biased by the mirror bias, with the top level's pin loads
xpre rf_in_p rf_in_n coil_p coil_n ibias_pre active vdd 0 preamp
xcoil coil_p coil_n preamp_coil
cpad_rf_in_p rf_in_p 0 150f
cpad_rf_in_n rf_in_n 0 150f
cpad_coil_p coil_p 0 150f
cpad_coil_n coil_n 0 150f
cw_coil_p coil_p 0 30f
cw_coil_n coil_n 0 30f
xbuf coil_p coil_n buffer_p buffer_n active vdd 0 buffer_chain
cw_buffer_p buffer_p 0 45f
cw_buffer_n buffer_n 0 45f
cblock3 coil_p port3 10n
cblock4 coil_n port4 10n

* Bias and output stage, driver inputs held low, bias_en tied to the code
xbias ibias range_hi active carrier_p carrier_n vbias ibias_pre vdd 0 mirror_bias
vstatic_p carrier_p 0 0
vstatic_n carrier_n 0 0
xstage carrier_p carrier_n code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5
+ vbias out_p out_n vdd 0 output_stage
xnet out_p out_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

* Output stage from the coupling capacitors' drive point to the drains
* The drain ports sit behind DC blocks beside the network, because the balun passes no common mode to the load.
cblock5 drive_port_p port5 10n
cblock6 drive_port_n port6 10n
cblock7 out_p port7 10n
cblock8 out_n port8 10n
rtie_p0 xstage.drive_p0 drive_port_p {on0 > 0.5 ? 1m : 1T}
rtie_p1 xstage.drive_p1 drive_port_p {on1 > 0.5 ? 1m : 1T}
rtie_p2 xstage.drive_p2 drive_port_p {on2 > 0.5 ? 1m : 1T}
rtie_p3 xstage.drive_p3 drive_port_p {on3 > 0.5 ? 1m : 1T}
rtie_p4 xstage.drive_p4 drive_port_p {on4 > 0.5 ? 1m : 1T}
rtie_p5 xstage.drive_p5 drive_port_p {on5 > 0.5 ? 1m : 1T}
rtie_n0 xstage.drive_n0 drive_port_n {on0 > 0.5 ? 1m : 1T}
rtie_n1 xstage.drive_n1 drive_port_n {on1 > 0.5 ? 1m : 1T}
rtie_n2 xstage.drive_n2 drive_port_n {on2 > 0.5 ? 1m : 1T}
rtie_n3 xstage.drive_n3 drive_port_n {on3 > 0.5 ? 1m : 1T}
rtie_n4 xstage.drive_n4 drive_port_n {on4 > 0.5 ? 1m : 1T}
rtie_n5 xstage.drive_n5 drive_port_n {on5 > 0.5 ? 1m : 1T}

* Ports, one four-port at a time
* ngspice's sp analysis took about 13 times longer with all eight ports in one run than with
* each four-port in a run of its own. The two four-ports share no node but the supplies and
* ground, so the ports of the other four-port are plain 0 V sources while one is measured.
.param part=1
.if (part == 1)
vport1 rf_in_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_in_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
vport5 port5 0 dc 0
vport6 port6 0 dc 0
vport7 port7 0 dc 0
vport8 port8 0 dc 0
.else
vport1 rf_in_p 0 dc 0
vport2 rf_in_n 0 dc 0
vport3 port3 0 dc 0
vport4 port4 0 dc 0
vport5 port5 0 dc 0 ac 1 portnum 1 z0 50
vport6 port6 0 dc 0 ac 1 portnum 2 z0 50
vport7 port7 0 dc 0 ac 1 portnum 3 z0 50
vport8 port8 0 dc 0 ac 1 portnum 4 z0 50
.endif

.control
echo stability_cm: S-parameters from 0.1 to 3 GHz
set wr_singlescale
set wr_vecnames
sp lin 146 0.1G 3G
wrdata preamp_sp.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alterparam part=2
reset
sp lin 146 0.1G 3G
wrdata output_sp.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
