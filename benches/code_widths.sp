code_widths: jsdac decision thresholds in a forced-code conversion

* Conversion timing at 200 kS/s: t0 is the rising edge of cycle 15 (sampling start)
.param tclk = 312.5n
.param t0 = {2*tclk}
.param tstop = {t0 + 15.1*tclk}
.param lsb = {vref/1024}

* Input in LSB, its code, and the complement as the previous conversion's code
.param vin_lsb = 255.5
.param code = {floor(vin_lsb)}
.param previous = {1023 - code}
.func bitof(value, n) {floor(value/pwr(2, n)) - 2*floor(value/pwr(2, n + 1))}
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam tstop = {tstop}
.csparam code = {code}
.csparam lsb = {lsb}
.csparam vcm = {vdd/2}

* Supplies, input and reference
vsupply vdd 0 {vdd}
vcommon vcm 0 {vdd/2}
vinput vin_source 0 {vin_lsb*lsb}
rinput vin_source vin 1k
vreference vref 0 {vref}

* Bench switches for the buses and END
.model bench_switch sw vt=0.5 vh=0.1 ron=20 roff=1e12
s_input_high vin bush smp 0 bench_switch
s_input_low vin busl smp 0 bench_switch
s_reference vref bush ref 0 bench_switch
s_ground 0 busl ref 0 bench_switch
s_end vcm end snd 0 bench_switch
vsmp smp 0 pwl(0 0 {t0} 0 {t0+1n} 1 {t0+4.5*tclk} 1 {t0+4.5*tclk+1n} 0)
vref_on ref 0 pwl(0 1 {t0-0.5*tclk} 1 {t0-0.5*tclk+1n} 0 {t0+5*tclk} 0 {t0+5*tclk+1n} 1)
vsnd snd 0 pwl(0 1 {t0+3.5*tclk} 1 {t0+3.5*tclk+1n} 0)

* Driver gates of one bottom-plate node: previous code, sampling, release, decision
.subckt node_gates dp dn bit=0 previous=0 tdecide=1u
vdp dp_source 0 pwl(0 {vdd*(1-previous)} {t0} {vdd*(1-previous)} {t0+1n} 0
+ {t0+4.5*tclk} 0 {t0+4.5*tclk+1n} {vdd} {tdecide} {vdd} {tdecide+1n} {vdd*(1-bit)})
rdp dp_source dp 100
vdn dn_source 0 pwl(0 {vdd*(1-previous)} {t0} {vdd*(1-previous)} {t0+1n} {vdd}
+ {t0+4.5*tclk} {vdd} {t0+4.5*tclk+1n} 0 {tdecide} 0 {tdecide+1n} {vdd*(1-bit)})
rdn dn_source dn 100
.ends node_gates

* Gates of one series switch: open after sampling, closed again after its decision.
* SPB rises 2 ns after SP falls so that the NMOS opens first, as ctrlbuf must ensure.
.subckt pair_gates sp spb tclose=1u
vsp sp_source 0 pwl(0 {vdd} {t0+4*tclk} {vdd} {t0+4*tclk+1n} 0 {tclose} 0 {tclose+1n} {vdd})
rsp sp_source sp 100
vspb spb_source 0 pwl(0 0 {t0+4*tclk+2n} 0 {t0+4*tclk+3n} {vdd} {tclose} {vdd} {tclose+1n} 0)
rspb spb_source spb 100
.ends pair_gates

* Node Bi is set at decision 9-i; B0 goes low at cycle 4
xg0 dp0 dn0 node_gates bit=0 previous=0 tdecide={t0+5*tclk}
xg1 dp1 dn1 node_gates bit={bitof(code, 1)} previous={bitof(previous, 1)} tdecide={t0+14.5*tclk}
xg2 dp2 dn2 node_gates bit={bitof(code, 2)} previous={bitof(previous, 2)} tdecide={t0+13.5*tclk}
xg3 dp3 dn3 node_gates bit={bitof(code, 3)} previous={bitof(previous, 3)} tdecide={t0+12.5*tclk}
xg4 dp4 dn4 node_gates bit={bitof(code, 4)} previous={bitof(previous, 4)} tdecide={t0+11.5*tclk}
xg5 dp5 dn5 node_gates bit={bitof(code, 5)} previous={bitof(previous, 5)} tdecide={t0+10.5*tclk}
xg6 dp6 dn6 node_gates bit={bitof(code, 6)} previous={bitof(previous, 6)} tdecide={t0+9.5*tclk}
xg7 dp7 dn7 node_gates bit={bitof(code, 7)} previous={bitof(previous, 7)} tdecide={t0+8.5*tclk}
xg8 dp8 dn8 node_gates bit={bitof(code, 8)} previous={bitof(previous, 8)} tdecide={t0+7.5*tclk}
xg9 dp9 dn9 node_gates bit={bitof(code, 9)} previous={bitof(previous, 9)} tdecide={t0+6.5*tclk}

* Sp(m) closes at the end of decision m-1
xs1 sp1 spb1 pair_gates tclose={t0+6.5*tclk}
xs2 sp2 spb2 pair_gates tclose={t0+7.5*tclk}
xs3 sp3 spb3 pair_gates tclose={t0+8.5*tclk}
xs4 sp4 spb4 pair_gates tclose={t0+9.5*tclk}
xs5 sp5 spb5 pair_gates tclose={t0+10.5*tclk}
xs6 sp6 spb6 pair_gates tclose={t0+11.5*tclk}
xs7 sp7 spb7 pair_gates tclose={t0+12.5*tclk}
xs8 sp8 spb8 pair_gates tclose={t0+13.5*tclk}
xs9 sp9 spb9 pair_gates tclose={t0+14.5*tclk}

* Array, loaded by the preamp input (estimate)
xdac top end bush busl dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 spb1 spb2 spb3 spb4 spb5 spb6 spb7 spb8 spb9 vdd 0 jsdac
cpreamp top 0 5f

.option method=gear reltol=1e-4 noinit
.save v(top)

.control
* Each decision k (0..8) is run twice, with the input 0.5 LSB below its threshold near
* 1/4 of full scale and 0.5 LSB above it near 3/4, so that decision 9 also sits 0.5 LSB
* from its threshold. Only these near-threshold readings are scored: far from threshold
* TOP also carries the array's nonlinear parasitic, which moves no threshold, and a 10%
* error in the estimated gain moves a near-threshold error by only 0.05 LSB.
let near_sum = 0
let nine_sum = 0
let runs = 0
let worst_error = 0
let worst_width = 0
foreach vin 511.5 255.5 383.5 319.5 287.5 271.5 263.5 259.5 257.5 512.5 768.5 640.5 704.5 736.5 752.5 760.5 764.5 766.5

  * Run the conversion
  alterparam vin_lsb = $vin
  reset
  tran 1n $&tstop
  linearize v(top)
  echo "input $vin LSB, code $&code"

  * Read TOP at each strobe against a(k)(Dk - vin), a(k) estimated from the drawn array
  let k = 0
  let weight = 512
  let best = 1024
  while k lt 10
    let level = floor(code/(2*weight))*(2*weight) + weight
    let distance = level - $vin
    let joined = 2048/(2*weight)*9.8e-15
    let gain = joined/(1.3*joined + 8e-15)
    let top_now = v(top)[floor((t0 + (6 + k)*tclk)/1e-9)] - vcm
    let top_mv = top_now*1e3
    let ideal_mv = gain*distance*lsb*1e3
    let error = top_now/(gain*lsb) - distance
    echo "  decision $&k: D - vin $&distance LSB, top - vcm $&top_mv mV, ideal $&ideal_mv mV, error $&error LSB"
    if (k lt 9) and (abs(distance) lt best)
      let best = abs(distance)
      let near_error = error
    end
    if k eq 9
      let nine_error = error
    end
    let k = k + 1
    let weight = weight/2
  end

  * Keep the two near-threshold errors in the constant plot
  set near_value = "$&near_error"
  set nine_value = "$&nine_error"
  setplot const
  let near_sum = near_sum + $near_value
  let nine_sum = nine_sum + $nine_value
  let runs = runs + 1
  let worst_error = (abs($near_value) gt worst_error) ? abs($near_value) : worst_error
  let worst_error = (abs($nine_value) gt worst_error) ? abs($nine_value) : worst_error
  let width = abs(($nine_value) - ($near_value))
  let worst_width = (width gt worst_width) ? width : worst_width
  destroy all
end

let decision_error_lsb = worst_error
let lsb_step_error_lsb = abs(nine_sum/runs - near_sum/runs)
let code_width_difference_lsb = 2*worst_width
echo "decision_error_lsb = $&decision_error_lsb"
echo "lsb_step_error_lsb = $&lsb_step_error_lsb"
echo "code_width_difference_lsb = $&code_width_difference_lsb"
.endc

.end
