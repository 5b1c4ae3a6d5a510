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
.param copy_offset = 0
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

* Second array for the section switches: every one closed, Sp1..Sp9 open, every driver
* on, END held and VCM at the common level. Its buses carry the only AC signal of the
* section run.
vtilt tilt drive 0 ac 1
vsection_end section_end drive 0
vsection_vcm section_vcm drive 0
xsections section_top section_end tilt tilt 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ section_vcm vdd 0 vdd 0 jsdac

* One unit on the same buses, for the current that each unit passes
vunit unit_top drive 0
xunit unit_top tilt cap_cmim w=2.5u l=2.5u

* Copies of the section switches as jsdac.tcl draws them, closed, each top on its own
* source at the common level plus copy_offset
vcopy0 copy_top0 drive {copy_offset} ac 1
vcopy1 copy_top1 drive {copy_offset} ac 1
vcopy2 copy_top2 drive {copy_offset} ac 1
vcopy3 copy_top3 drive {copy_offset} ac 1
vcopy4 copy_top4 drive {copy_offset} ac 1
vcopy5 copy_top5 drive {copy_offset} ac 1
vcopy6 copy_top6 drive {copy_offset} ac 1
vcopy7 copy_top7 drive {copy_offset} ac 1
vcopy8 copy_top8 drive {copy_offset} ac 1
xqn0 drive vdd copy_q0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqp0 copy_top0 0 copy_q0 copy_top0 sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqn1 drive vdd copy_q1 0 sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqp1 copy_top1 0 copy_q1 copy_top1 sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqn2 drive vdd copy_q2 0 sg13_lv_nmos w=0.18u l=0.5u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
xqp2 copy_top2 0 copy_q2 copy_top2 sg13_lv_pmos w=0.56u l=0.2u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u
xqn3 drive vdd copy_q3 0 sg13_lv_nmos w=0.36u l=0.5u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
xqp3 copy_top3 0 copy_q3 copy_top3 sg13_lv_pmos w=1.12u l=0.2u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xqn4 drive vdd copy_q4 0 sg13_lv_nmos w=0.66u l=0.5u ng=1 as=0.2244p ad=0.2244p ps=2u pd=2u
xqp4 copy_top4 0 copy_q4 copy_top4 sg13_lv_pmos w=2.44u l=0.2u ng=1 as=0.8296p ad=0.8296p ps=5.56u pd=5.56u
xqn5 drive vdd copy_q5 0 sg13_lv_nmos w=1.24u l=0.5u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u
xqp5 copy_top5 0 copy_q5 copy_top5 sg13_lv_pmos w=4.6u l=0.2u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u
xqn6 drive vdd copy_q6 0 sg13_lv_nmos w=2.32u l=0.5u ng=1 as=0.7888p ad=0.7888p ps=5.32u pd=5.32u
xqp6 copy_top6 0 copy_q6 copy_top6 sg13_lv_pmos w=8.7u l=0.2u ng=2 as=2.958p ad=1.479p ps=18.76u pd=9.38u
xqn7 drive vdd copy_q7 0 sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u
xqp7 copy_top7 0 copy_q7 copy_top7 sg13_lv_pmos w=16u l=0.2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xqn8 drive vdd copy_q8 0 sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xqp8 copy_top8 0 copy_q8 copy_top8 sg13_lv_pmos w=30u l=0.2u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u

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

* Section switches. The section tops are internal to the array, so each pair is read
* through its own section: at 10 kHz on the buses, a top that only its pair holds at VCM
* moves by j*w*R*C of its units, and the driver lag and the top's own parasitics enter
* the other phase only. That reading over the current of one unit is R times the units,
* taken here at 9.8 fF a unit.
alterparam closed2 = 1
alterparam closed9 = 1
alterparam top_offset = 0
alterparam end_offset = 0
setplot const
let array_rc = vector(9)*0
let copy_ohm = vector(9)*0
let rc_above = vector(9)*0
let rc_below = vector(9)*0
reset
ac lin 1 10k 10k
let unit_current = i(vunit)
let section = 0
foreach node section_top xsections.t1 xsections.t2 xsections.t3 xsections.t4 xsections.t5 xsections.t6 xsections.t7 xsections.t8
  let array_rc[section] = 9.8e-15*real(v($node)/unit_current)*1e9
  let copy_ohm[section] = 1/abs(real(i(vcopy$&section)))
  let section = section + 1
end

* The AC reading is the resistance at VCM. Each copy gives the ratio of its resistance
* with 10 mV across it, either way, to that at VCM, and the copy's own resistance at VCM
* is printed against the array's as a check that the copies are current.
foreach offset 0.01 -0.01
  alterparam copy_offset = $offset
  reset
  op
  let section = 0
  while section lt 9
    let rc_now = array_rc[section]*0.01/abs(i(vcopy$&section))/copy_ohm[section]
    if $offset gt 0
      let rc_above[section] = rc_now
    else
      let rc_below[section] = rc_now
    end
    let section = section + 1
  end
end
setplot const
let section = 0
while section lt 9
  let units = (section lt 2) ? 2 : 2^section
  let at_vcm = array_rc[section]
  let above = rc_above[section]
  let below = rc_below[section]
  let copy_rc = copy_ohm[section]*units*9.8e-6
  echo "section $&section: R*C $&above ns at VCM + 10 mV, $&below ns at VCM - 10 mV, $&at_vcm ns at VCM (copy $&copy_rc ns)"
  let section = section + 1
end
let largest = max(vecmax(rc_above), vecmax(rc_below))
let smallest = min(vecmin(rc_above), vecmin(rc_below))
let section_rc_spread_ns = largest - smallest
echo "section_rc_spread_ns = $&section_rc_spread_ns"
.endc

.end
