KENSA model calibration: mirror bias on the buffered carrier, output stage at code 0
.include ../spice/output_stage.spice
.include network.spice
.param range_hi=1
.param fc=836.5e6 edge=60p
.options method=gear

* supplies and bias current
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
iibias vdd ibias 100u
* diode sink for the preamplifier's share, as in the mirror-bias bench, so M12 sees a diode's voltage
xmpre ibias_pre ibias_pre 0 0 sg13_lv_nmos w=5u l=0.5u

* carrier edges in antiphase through stages sized as the buffer chain's last
vcarrier_p source_p 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fc-edge} {1/fc})
vcarrier_n source_n 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fc-edge} {1/fc})
rcarrier_p source_p buffer_p 50
rcarrier_n source_n buffer_n 50
xmbuffer_pp drive_p buffer_p vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
xmbuffer_pn drive_p buffer_p 0 0 sg13_lv_nmos w=40u l=0.13u ng=16
xmbuffer_np drive_n buffer_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
xmbuffer_nn drive_n buffer_n 0 0 sg13_lv_nmos w=40u l=0.13u ng=16

* active rising with the carrier running, as the sequencer drives it
vactive active_source 0 pwl(0 0 1n 0 1.1n {vdd})
ractive active_source active 1k
vrange range_source 0 {vdd*range_hi}
rrange range_source range_hi 1k

* mirror bias, and the output stage at code 0 as the drive's and vbias's load
xmirror ibias range_hi active drive_p drive_n vbias ibias_pre vdd 0 mirror_bias
xstage drive_p drive_n 0 0 0 0 0 0 0 0 0 0 0 0 vbias out_p out_n vdd 0 output_stage
xnet out_p out_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

* vbias settles within 25 ns of active at every corner, and 45 ns leaves ten periods after that.
.tran 20p 45n

.control
save v(vbias) @n.xmirror.xmreplica.nsg13_hv_nmos[ids]
run
let ireplica = @n.xmirror.xmreplica.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata model_bias.dat v(vbias) ireplica
.endc
.end
