dac_switches: jsdac switch and driver conductance, open-switch and driver leakage

.param vcm = {vdd/2}
.param top_offset = 0
.param end_offset = 0
.param bush_offset = 0
.param busl_offset = 0
.param driver_on = 0
.param closed1 = 1
.param closed2 = 1
.param closed9 = 1
.param drv9_width = 4u
.param drv1_width = 0.15u
.csparam vcm = {vcm}
.csparam drv9_width = {drv9_width}
.csparam drv1_width = {drv1_width}

* Supply and a common level for every terminal, each with its own offset
vsupply vdd 0 {vdd}
vlevel level 0 {vcm}
elevel drive 0 level 0 1
vtop top drive {top_offset}
vend end drive {end_offset}
vbush bush drive {bush_offset} ac {driver_on}
vbusl busl drive {busl_offset} ac {driver_on}
vvcm dac_vcm drive 0

* Series switches: Sp1, Sp2 and Sp9 as set, the others closed
vsp1 sp1 0 {vdd*closed1}
vspb1 spb1 0 {vdd*(1 - closed1)}
vsp2 sp2 0 {vdd*closed2}
vspb2 spb2 0 {vdd*(1 - closed2)}
vsp9 sp9 0 {vdd*closed9}
vspb9 spb9 0 {vdd*(1 - closed9)}
vsp_rest sp_rest 0 {vdd}

* Drivers: B9 as set, the others off
vdp9 dp9 0 {vdd*(1 - driver_on)}
vdn9 dn9 0 {vdd*driver_on}
vdp_off dp_off 0 {vdd}

xdac top end bush busl dp_off dp_off dp_off dp_off dp_off dp_off dp_off dp_off dp_off dp9
+ 0 0 0 0 0 0 0 0 0 dn9
+ sp1 sp2 sp_rest sp_rest sp_rest sp_rest sp_rest sp_rest sp9
+ spb1 spb2 0 0 0 0 0 0 spb9 dac_vcm 0 vdd vdd 0 jsdac
* The section switches stay open in this array.

* Copies of the drivers of B9 and B1 as jsdac.tcl draws them, held off as an undecided
* bottom plate holds them once the reference is on: BUSL at VSS, BUSH at VREF, and
* 1.0 V from drain to gate. B nodes are internal to the array, so the copies stand in.
vn_gate n_gate 0 0
vn_drain n_drain 0 1.0
vn9_drain n_drain n9_drain 0
vn9_bulk n9_bulk 0 0
vn1_drain n_drain n1_drain 0
vn1_bulk n1_bulk 0 0
xn9 n9_drain n_gate 0 n9_bulk sg13_lv_nmos w={drv9_width} l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1 n1_drain n_gate 0 n1_bulk sg13_lv_nmos w={drv1_width} l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vp_gate p_gate 0 {vdd}
vp_source p_source 0 {vref}
vp_drain p_drain 0 {vdd - 1.0}
vp9_drain p_drain p9_drain 0
vp9_bulk p9_bulk 0 {vdd}
vp1_drain p_drain p1_drain 0
vp1_bulk p1_bulk 0 {vdd}
xp9 p9_drain p_gate p_source p9_bulk sg13_lv_pmos w={drv9_width} l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 p1_drain p_gate p_source p1_bulk sg13_lv_pmos w={drv1_width} l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
* Series pair: 10 mV across the closed ladder, swept over 0 to 1.0 V. The worst
* resistance is taken within 30 mV of VCM, where the joined tops sit from decision 4 on
* and where the pair must settle TOP to a fraction of an LSB.
alterparam top_offset = 0.005
alterparam end_offset = -0.005
reset
dc vlevel 0 1.0 0.005
let current = abs(i(vtop))
let sp1_kohm = (v(top) - v(xdac.t1))/current/1e3
let sp9_kohm = (v(xdac.t8) - v(end))/abs(i(vend))/1e3
let window = abs(v(level) - vcm) le 0.03
let sp1_ron_max_kohm = vecmax(sp1_kohm*window)
let sp9_ron_max_kohm = vecmax(sp9_kohm*window)
let sp1_ron_mid_kohm = sp1_kohm[floor(vcm/0.005 + 0.5)]
let sp1_ron_edge_kohm = vecmax(sp1_kohm*(abs(v(level) - vcm) le 0.25))
echo "sp1_ron_max_kohm = $&sp1_ron_max_kohm"
echo "sp1_ron_vcm_kohm = $&sp1_ron_mid_kohm"
echo "sp9_ron_max_kohm = $&sp9_ron_max_kohm"
echo "Sp1 at VCM +/- 0.25 V: worst $&sp1_ron_edge_kohm kOhm"

* Driver of B9 with both devices on, as while sampling. The buses carry a 1 MHz signal
* into the 512 units of B9, whose tops are held, and the pair's resistance is the real
* part of the impedance from the buses to B9.
alterparam top_offset = 0
alterparam end_offset = 0
alterparam driver_on = 1
reset
setplot const
let drv9_ron_max_kohm = 0
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alter vlevel dc = $level
  ac lin 1 1meg 1meg
  let driver_kohm = real((v(bush) - v(xdac.b9))/(-i(vbush) - i(vbusl)))/1e3
  set driver_value = "$&driver_kohm"
  setplot const
  let drv9_ron_max_kohm = ($driver_value gt drv9_ron_max_kohm) ? $driver_value : drv9_ron_max_kohm
end
echo "drv9_ron_max_kohm = $&drv9_ron_max_kohm"

* Open Sp2, then Sp9, with 0.25 V between group and section around VCM. The group is
* held from TOP and the section from END. The current through the open switch is the
* change at the terminal that stays at VCM; the group's own current to the rails,
* read at TOP, is printed beside it.
alterparam driver_on = 0
foreach switch 2 9
  alterparam closed2 = 1
  alterparam closed9 = 1
  alterparam closed$switch = 0
  alterparam top_offset = 0
  alterparam end_offset = 0
  reset
  op
  let group_idle = i(vtop)*1e12
  let section_idle = i(vend)*1e12
  set group_value = "$&group_idle"
  set section_value = "$&section_idle"
  setplot const
  let worst = 0
  let group_worst = abs($group_value)
  foreach case 1 2 3 4
    alterparam top_offset = 0
    alterparam end_offset = 0
    if $case eq 1
      alterparam top_offset = 0.25
    end
    if $case eq 2
      alterparam top_offset = -0.25
    end
    if $case eq 3
      alterparam end_offset = 0.25
    end
    if $case eq 4
      alterparam end_offset = -0.25
    end
    reset
    op
    let group_now = i(vtop)*1e12
    let through = -(i(vend)*1e12 - $section_value)
    if $case gt 2
      let through = i(vtop)*1e12 - $group_value
    end
    let top_now = v(top) - vcm
    let end_now = v(end) - vcm
    set through_value = "$&through"
    set group_now_value = "$&group_now"
    echo "Sp$switch open, group at VCM + $&top_now V, section at VCM + $&end_now V: $through_value pA through the switch, $group_now_value pA out of the group"
    setplot const
    let worst = (abs($through_value) gt worst) ? abs($through_value) : worst
    let group_worst = (abs($group_now_value) gt group_worst) ? abs($group_now_value) : group_worst
  end
  if $switch eq 2
    let sp2_off_pa = worst
    let sp2_group_leak_pa = group_worst
  else
    let sp9_off_pa = worst
    let sp9_group_leak_pa = group_worst
  end
end
echo "sp2_off_pa = $&sp2_off_pa"
echo "sp9_off_pa = $&sp9_off_pa"
echo "sp2_group_leak_pa = $&sp2_group_leak_pa"
echo "sp9_group_leak_pa = $&sp9_group_leak_pa"

* Driver off current, in all and per um of width. The bulk share is the drain junction
* with gate-induced drain leakage, and the rest leaves through the channel.
alterparam closed2 = 1
alterparam closed9 = 1
alterparam top_offset = 0
alterparam end_offset = 0
reset
op
let drv9_nmos_off_na = abs(i(vn9_drain))*1e9
let drv9_pmos_off_na = abs(i(vp9_drain))*1e9
let drv1_nmos_off_na = abs(i(vn1_drain))*1e9
let drv1_pmos_off_na = abs(i(vp1_drain))*1e9
let drv9_nmos_off_na_per_um = drv9_nmos_off_na/(drv9_width*1e6)
let drv9_pmos_off_na_per_um = drv9_pmos_off_na/(drv9_width*1e6)
let drv1_nmos_off_na_per_um = drv1_nmos_off_na/(drv1_width*1e6)
let drv1_pmos_off_na_per_um = drv1_pmos_off_na/(drv1_width*1e6)
let drv9_nmos_bulk_na = abs(i(vn9_bulk))*1e9
let drv9_pmos_bulk_na = abs(i(vp9_bulk))*1e9
let drv1_nmos_bulk_na = abs(i(vn1_bulk))*1e9
let drv1_pmos_bulk_na = abs(i(vp1_bulk))*1e9
echo "drv9_nmos_off_na = $&drv9_nmos_off_na"
echo "drv9_nmos_off_na_per_um = $&drv9_nmos_off_na_per_um"
echo "drv9_pmos_off_na = $&drv9_pmos_off_na"
echo "drv9_pmos_off_na_per_um = $&drv9_pmos_off_na_per_um"
echo "drv1_nmos_off_na = $&drv1_nmos_off_na"
echo "drv1_nmos_off_na_per_um = $&drv1_nmos_off_na_per_um"
echo "drv1_pmos_off_na = $&drv1_pmos_off_na"
echo "drv1_pmos_off_na_per_um = $&drv1_pmos_off_na_per_um"
echo "Bulk share: driver 9 NMOS $&drv9_nmos_bulk_na nA, PMOS $&drv9_pmos_bulk_na nA; driver 1 NMOS $&drv1_nmos_bulk_na nA, PMOS $&drv1_pmos_bulk_na nA"

.endc

.end