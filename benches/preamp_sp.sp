KENSA preamplifier as a differential two-port

.include $ROOT/benches/network.spice
.include $ROOT/build/xschem/preamp.spice
.include $ROOT/build/xschem/buffer_chain.spice

* Supplies and bias
vdd vdd 0 {vdd}
vload load_supply 0 {vdd}
ipre vdd ibias_pre 100u
ractive vdd active 10k

* Carrier port, 50 ohm a side
vport1 in_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 in_n 0 dc 0 ac 1 portnum 2 z0 50

* Load the pins as the top level does, 150 fF of pad and ESD a pin and 30 fF of coil line
cpad_in_p in_p 0 150f
cpad_in_n in_n 0 150f
cpad_coil_p pre_p 0 150f
cpad_coil_n pre_n 0 150f
cw_coil_p pre_p 0 30f
cw_coil_n pre_n 0 30f

* Preamplifier with its coil and the buffer chain
xpreamp in_p in_n pre_p pre_n ibias_pre active vdd 0 preamp
xcoil pre_p pre_n preamp_coil
xbuffer pre_p pre_n buffer_p buffer_n active vdd 0 buffer_chain

* Output ports behind DC blocks
cblock3 pre_p port3 10n
cblock4 pre_n port4 10n
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50

* Segment driver inputs, 64 unit weights a side
xload_np drive_p buffer_p 0 0 sg13_lv_nmos w=83.2u l=0.13u ng=64
xload_pp drive_p buffer_p load_supply load_supply sg13_lv_pmos w=166.4u l=0.13u ng=64
xload_nn drive_n buffer_n 0 0 sg13_lv_nmos w=83.2u l=0.13u ng=64
xload_pn drive_n buffer_n load_supply load_supply sg13_lv_pmos w=166.4u l=0.13u ng=64

.control
echo preamp_sp: S-parameters from 0.1 to 3 GHz
sp lin 146 0.1G 3G
set wr_singlescale
set wr_vecnames
wrdata preamp_sp.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* Print the peak of the differential gain into the 100 ohm output port
let differential_gain = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let sdd21_peak_db = vecmax(db(differential_gain))
print sdd21_peak_db
.endc

.end
