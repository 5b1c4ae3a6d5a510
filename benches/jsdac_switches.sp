jsdac_switches: Sp chain near VCM and driver 9 at VCM, on the drawn array

.param vcm = {vdd/2}

* Sp1..Sp9 closed, section switches and every driver but 9 open
vsupply vdd 0 {vdd}
vsp sp 0 {vdd}
vtop top 0 {vcm + 0.01}
vend end 0 {vcm}
vvcm dac_vcm 0 {vcm}

* Driver 9 on both sides; B9 is reached only through its two devices, so the
* figure is the PMOS and NMOS in series, 10 mV across them at VCM
vdp9 dp9 0 0
vdn9 dn9 0 {vdd}
vbush bush 0 {vcm + 0.005}
vbusl busl 0 {vcm - 0.005}

xdac top end bush busl vdd vdd vdd vdd vdd vdd vdd vdd vdd dp9
+ 0 0 0 0 0 0 0 0 0 dn9
+ sp sp sp sp sp sp sp sp sp 0 0 0 0 0 0 0 0 0
+ dac_vcm 0 vdd vdd 0 jsdac

.control
op
let chain = 0.01 / abs(i(vtop)) / 1000
let driver = 0.01 / abs(i(vbush)) / 1000
echo "sp_chain_kohm = $&chain"
echo "driver9_series_kohm = $&driver"
.endc
.end
