dac_sections: R*C of each section top to VCM through its closed section switch

.param vcm = {vdd/2}
.param copy_offset = 0
.csparam vcm = {vcm}

* Supply and the common level
vsupply vdd 0 {vdd}
vlevel drive 0 {vcm}

* The array: every section switch closed, Sp1..Sp9 open, every driver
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

.control
* Section switches. The section tops are internal to the array, so each pair is read
* through its own section: at 10 kHz on the buses, a top that only its pair holds at VCM
* moves by j*w*R*C of its units, and the driver lag and the top's own parasitics enter
* the other phase only. That reading over the current of one unit is R times the units,
* taken here at 9.8 fF a unit.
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
