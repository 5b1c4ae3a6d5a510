Sampler switches: on-resistance and Send off current

* supplies and mid-rail
vsupply vdd 0 {vdd}
vref_src vref 0 {vref}
vmid vcm 0 {vdd/2}
vhigh vcm_high 0 {vdd/2+0.5}
vlow vcm_low 0 {vdd/2-0.5}
vlevel level 0 0.5

* VIN gate closed, BUSH held 10 mV below VIN
vdrop level bush_a 10m
xgate level vref vcm bush_a busl_a vcm vcm vdd 0 vdd 0 0 vdd 0 vdd vdd 0 sampler

* Send closed, END held 5 mV below VCM
vsend_probe vcm_b vcm 0
xsend_on 0 vref vcm_b 0 0 end_b endr_b 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 sampler
vend_b end_b_src 0 {vdd/2-5m}
vend_b_probe end_b end_b_src 0

* Sinn closed, ENDR held 5 mV below VCM
vsinn_probe vcm_e vcm 0
xsinn_on 0 vref vcm_e 0 0 end_e endr_e 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 sampler
vendr_e endr_e_src 0 {vdd/2-5m}
vendr_e_probe endr_e endr_e_src 0

* Send open, END 0.5 V above and below VCM; the buses and the replica's END are held
* so that the operating point has no floating node
xsend_high 0 vref vcm 0 0 end_c vcm 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 sampler
vend_c end_c vcm_high 0
xsend_low 0 vref vcm 0 0 end_d vcm 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 sampler
vend_d end_d vcm_low 0

.control
save i(vdrop) i(vsend_probe) i(vsinn_probe) i(vend_c) i(vend_d)
op
let send_ron_kohm = 5m/abs(i(vsend_probe))/1000
let sinn_ron_kohm = 5m/abs(i(vsinn_probe))/1000
let off_high = abs(i(vend_c))*1e12
let off_low = abs(i(vend_d))*1e12
let send_off_pa = max(off_high, off_low)
echo send_ron_kohm = $&send_ron_kohm
echo sinn_ron_kohm = $&sinn_ron_kohm
echo send_off_high_pa = $&off_high
echo send_off_low_pa = $&off_low
echo send_off_pa = $&send_off_pa

dc vlevel 0.01 1.0 0.01
let ron = 10m/abs(i(vdrop))/1000
meas dc vin_ron_max_kohm max ron
.endc
.end
