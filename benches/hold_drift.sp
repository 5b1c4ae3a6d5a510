hold_drift: top drift over the 20 kS/s hold, forced codes

.include $ROOT/spice/ophel_core.spice

* Conversion timing: a warm-up conversion from the start, then the measured one. In the
* measured one, the half periods after the sampling instant that end at a strobe keep
* their length, and every other half period is scaled by short.
.param period = 3.125u
.param short = 1
.param lsb = {vref/1024}
.param start = 1u
.param second = {start + 16*period}
.param sample = {second + 3.5*period}
.param unit = {(0.5 + 0.5*short)*period}
.param reference = {sample + 2*short*period}
.param stop_time = {reference + 9*unit + 0.75*period}
.param line_load = 100f
.func bitof(value, n) {floor(value/pwr(2, n)) - 2*floor(value/pwr(2, n + 1))}

.param vin1 = {64.5*lsb}
.param vin2 = {544.5*lsb}
.param vin3 = 0.49
.param vin4 = 0.51
.param vin5 = 0.02
.param vin6 = 0.98
.csparam period = {period}
.csparam short = {short}
.csparam unit = {unit}
.csparam sample = {sample}
.csparam reference = {reference}
.csparam stop_time = {stop_time}
.csparam lsb = {lsb}
.csparam vin1 = {vin1}
.csparam vin2 = {vin2}
.csparam vin3 = {vin3}
.csparam vin4 = {vin4}
.csparam vin5 = {vin5}
.csparam vin6 = {vin6}

* One logic line through 1 kOhm that holds its value from each decision to the next
* conversion's start. It is high while sampling and falls at its release. Phases are in
* clock periods from the conversion start.
* Each line carries the wire load of a routed logic output. With the bare buffer gates
* there, the transient stopped with "timestep too small" at ss_cold 1.5 ns into the
* rise of L_SP9 and L_DN1, with both lines still at 0.32 V.
.subckt decided_line line bit=0 decision=0 release=0
vline source 0 pwl(0 {vdd} {start+release*period} {vdd} {start+release*period+5n} 0
+ {start+decision*period} 0 {start+decision*period+5n} {bit*vdd} {second} {bit*vdd}
+ {second+5n} {vdd} {sample+(release-3.5)*short*period} {vdd}
+ {sample+(release-3.5)*short*period+5n} 0 {reference+(decision-5.5)*unit} 0
+ {reference+(decision-5.5)*unit+5n} {bit*vdd})
rline source line 1k
cline line 0 {line_load}
.ends decided_line

* One line high from each conversion start to a fixed phase
.subckt phase_line line high_until=0
vline source 0 pwl(0 {vdd} {start+high_until*period} {vdd} {start+high_until*period+5n} 0
+ {second} 0 {second+5n} {vdd} {sample+(high_until-3.5)*short*period} {vdd}
+ {sample+(high_until-3.5)*short*period+5n} 0)
rline source line 1k
cline line 0 {line_load}
.ends phase_line

* One converter on its own supply, reference, input and bias, with forced logic lines
.subckt conversion vin_level=0.5
.param code = {floor(vin_level/lsb)}

* supply, reference and input
* The supplies ramp from zero: at ss_cold the operating point of the powered core
* with its floating tops and switch nodes has no solution that ngspice finds.
vdd vdd_source 0 pwl(0 0 50n {vdd})
rdd vdd_source vdd 1
vref vref_source 0 pwl(0 0 50n {vref})
rref vref_source vref 200
cref vref 0 10p
vin vin_source 0 {vin_level}
rin vin_source vin 10k
cin vin 0 2p

* bias current sunk from the pin
ibias ibias 0 250n
rbias ibias 0 100meg
cbias ibias 0 1p

* RATE low, clock and reset pins
* The clock leads the lines by 1 ns, as it leads the outputs of the logic.
vrate rate_source 0 0
rrate rate_source rate 1k
vclk clk_source 0 pulse(0 {vdd} {start - 1n} 5n 5n {period/2 - 5n} {period})
rclk clk_source clk 1k
cclk clk 0 1p
vrst rst_source 0 {vdd}
rrst rst_source rstn 1k

* latch left idle
vlcen lcen_source 0 0
rlcen lcen_source l_lcen 1k

* sampling, Send and bus link
xsmp l_smp phase_line high_until=3.5
xsnd l_snd phase_line high_until=3.5
xlnk l_lnk phase_line high_until=5
xup0 l_up0 phase_line high_until=5

* reference on from fall 4 to fall 14, and B0 low with it
vref_on ref_on_source 0 pwl(0 0 {start+5.5*period} 0 {start+5.5*period+5n} {vdd}
+ {start+15.5*period} {vdd} {start+15.5*period+5n} 0 {reference} 0 {reference+5n} {vdd}
+ {reference+10*unit} {vdd} {reference+10*unit+5n} 0)
rref_on ref_on_source l_ref 1k
cref_on l_ref 0 {line_load}
vdn0 dn0_source 0 pwl(0 {vdd} {start+5*period} {vdd} {start+5*period+5n} 0
+ {start+5.5*period} 0 {start+5.5*period+5n} {vdd} {start+15.5*period} {vdd}
+ {start+15.5*period+5n} 0 {second} 0 {second+5n} {vdd} {sample+1.5*short*period} {vdd}
+ {sample+1.5*short*period+5n} 0 {reference} 0 {reference+5n} {vdd})
rdn0 dn0_source l_dn0 1k
cdn0 l_dn0 0 {line_load}

* Series switches: Sp(m) opens with Send and closes at decision m-1
xsp1 l_sp1 decided_line bit=1 decision=6.5 release=3.5
xsp2 l_sp2 decided_line bit=1 decision=7.5 release=3.5
xsp3 l_sp3 decided_line bit=1 decision=8.5 release=3.5
xsp4 l_sp4 decided_line bit=1 decision=9.5 release=3.5
xsp5 l_sp5 decided_line bit=1 decision=10.5 release=3.5
xsp6 l_sp6 decided_line bit=1 decision=11.5 release=3.5
xsp7 l_sp7 decided_line bit=1 decision=12.5 release=3.5
xsp8 l_sp8 decided_line bit=1 decision=13.5 release=3.5
xsp9 l_sp9 decided_line bit=1 decision=14.5 release=3.5

* drivers of B9..B1, decision 9-i on node Bi
xup9 l_up9 decided_line bit={bitof(code, 9)} decision=6.5 release=5
xup8 l_up8 decided_line bit={bitof(code, 8)} decision=7.5 release=5
xup7 l_up7 decided_line bit={bitof(code, 7)} decision=8.5 release=5
xup6 l_up6 decided_line bit={bitof(code, 6)} decision=9.5 release=5
xup5 l_up5 decided_line bit={bitof(code, 5)} decision=10.5 release=5
xup4 l_up4 decided_line bit={bitof(code, 4)} decision=11.5 release=5
xup3 l_up3 decided_line bit={bitof(code, 3)} decision=12.5 release=5
xup2 l_up2 decided_line bit={bitof(code, 2)} decision=13.5 release=5
xup1 l_up1 decided_line bit={bitof(code, 1)} decision=14.5 release=5
xdn9 l_dn9 decided_line bit={1 - bitof(code, 9)} decision=6.5 release=5
xdn8 l_dn8 decided_line bit={1 - bitof(code, 8)} decision=7.5 release=5
xdn7 l_dn7 decided_line bit={1 - bitof(code, 7)} decision=8.5 release=5
xdn6 l_dn6 decided_line bit={1 - bitof(code, 6)} decision=9.5 release=5
xdn5 l_dn5 decided_line bit={1 - bitof(code, 5)} decision=10.5 release=5
xdn4 l_dn4 decided_line bit={1 - bitof(code, 4)} decision=11.5 release=5
xdn3 l_dn3 decided_line bit={1 - bitof(code, 3)} decision=12.5 release=5
xdn2 l_dn2 decided_line bit={1 - bitof(code, 2)} decision=13.5 release=5
xdn1 l_dn1 decided_line bit={1 - bitof(code, 1)} decision=14.5 release=5

xcore vdd 0 vref vin ibias rate clk rstn clki rstni cmp
+ l_smp l_lnk l_ref l_snd l_lcen
+ l_sp1 l_sp2 l_sp3 l_sp4 l_sp5 l_sp6 l_sp7 l_sp8 l_sp9 l_up0 l_up1 l_up2 l_up3 l_up4
+ l_up5 l_up6 l_up7 l_up8 l_up9 l_dn0 l_dn1 l_dn2 l_dn3 l_dn4 l_dn5 l_dn6 l_dn7 l_dn8
+ l_dn9
+ ophel_core
.ends conversion

xrun1 conversion vin_level={vin1}
xrun2 conversion vin_level={vin2}
xrun3 conversion vin_level={vin3}
xrun4 conversion vin_level={vin4}
xrun5 conversion vin_level={vin5}
xrun6 conversion vin_level={vin6}

.option method=gear reltol=1e-4 rshunt=1e14
.control
let runs = 6
let slow_top = vector(10*runs)*0
let short_top = vector(10*runs)*0

* Read TOP - TOPR at the ten strobes, with the full hold and shortened.
* RATE stays low in both runs. At RATE high the preamplifier loads TOP about 7 fF more,
* which moves the reading by 12% at decision 0, and the follower settles differently.
foreach shortened 0 1
  if $shortened eq 1
    alterparam short = 0.1
    reset
  end
  setplot const
  echo "hold_drift: half periods after the sampling instant, off the strobes, scaled by $&short"
  let step = period/200
  let max_step = period/20
  save xrun1.xcore.top xrun1.xcore.topr xrun2.xcore.top xrun2.xcore.topr
  save xrun3.xcore.top xrun3.xcore.topr xrun4.xcore.top xrun4.xcore.topr
  save xrun5.xcore.top xrun5.xcore.topr xrun6.xcore.top xrun6.xcore.topr
  tran $&step $&stop_time 0 $&max_step

  * Stop without a figure if the transient stopped short
  let reached = time[length(time) - 1]
  if reached lt (stop_time - 1n)
    echo "hold_drift: the transient stopped at $&reached s, no figure"
    quit 1
  end
  linearize
  foreach run 1 2 3 4 5 6
    let difference = v(xrun{$run}.xcore.top) - v(xrun{$run}.xcore.topr)
    let k = 0
    while k lt 10
      let slot = ($run - 1)*10 + k
      let reading = difference[floor((reference + k*unit + 0.5*period)/step + 0.5)]
      if $shortened eq 1
        let short_top[slot] = reading
      else
        let slow_top[slot] = reading
      end
      let k = k + 1
    end
  end
end
setplot const

* distances D(k) - VIN of the forced codes, in LSB
let distance = short_top*0
let run = 0
while run lt runs
  let number = run + 1
  set run_text = "$&number"
  let input = vin{$run_text}/lsb
  let code = floor(input)
  let weight = 512
  let k = 0
  while k lt 10
    let distance[run*10 + k] = floor(code/(2*weight))*(2*weight) + weight - input
    let weight = weight/2
    let k = k + 1
  end
  let run = run + 1
end

* Attenuation a(k) from the shortened run: the steps into and out of each decision over those
* of D, then for decisions 0..4 a fit against D - VIN less the offset that the later
* decisions give. The fit keeps 4 to 64 LSB where it can, because TOP loads less at
* large swings.
let reading = short_top
let step_gain = vector(10)*0
let k = 0
while k lt 10
  let step_sum = 0
  let step_count = 0
  let run = 0
  while run lt runs
    let slot = run*10 + k
    if k gt 0
      let step_sum = step_sum + (reading[slot] - reading[slot - 1])/((distance[slot] - distance[slot - 1])*lsb)
      let step_count = step_count + 1
    end
    if k lt 9
      let step_sum = step_sum + (reading[slot + 1] - reading[slot])/((distance[slot + 1] - distance[slot])*lsb)
      let step_count = step_count + 1
    end
    let run = run + 1
  end
  let step_gain[k] = step_sum/step_count
  let k = k + 1
end
let shift = vector(runs)*0
let run = 0
while run lt runs
  let shift_sum = 0
  let k = 5
  while k lt 10
    let slot = run*10 + k
    let shift_sum = shift_sum + distance[slot] - reading[slot]/(step_gain[k]*lsb)
    let k = k + 1
  end
  let shift[run] = shift_sum/5
  let run = run + 1
end
let gain = step_gain
let k = 0
while k lt 5
  let product_sum = 0
  let square_sum = 0
  let wide_product_sum = 0
  let wide_square_sum = 0
  let run = 0
  while run lt runs
    let sampled = distance[run*10 + k] - shift[run]
    let product = reading[run*10 + k]*sampled*lsb
    let square = sampled*sampled*lsb*lsb
    let wide_product_sum = wide_product_sum + product
    let wide_square_sum = wide_square_sum + square
    if (abs(sampled) ge 4) and (abs(sampled) le 64)
      let product_sum = product_sum + product
      let square_sum = square_sum + square
    end
    let run = run + 1
  end
  let gain[k] = (square_sum gt 0) ? product_sum/square_sum : wide_product_sum/wide_square_sum
  let k = k + 1
end
let k = 0
while k lt 10
  let gain_value = gain[k]
  echo "attenuation a($&k): $&gain_value"
  let k = k + 1
end

* The shortened run matches the full one up to the sampling instant and settles as long
* before each strobe, so their difference times the hold over the hold removed is the
* drift of the tops from the sampling instant. a(k) only refers it to the input.
let drift_lsb = 0
let run = 0
while run lt runs
  let number = run + 1
  set run_text = "$&number"
  let input = vin{$run_text}/lsb
  let code = floor(input)
  let shift_now = shift[run]
  echo "input $&input LSB, code $&code, offset $&shift_now LSB over decisions 5..9"
  let worst = 0
  let k = 0
  while k lt 10
    let slot = run*10 + k
    let hold = 2.5 + k
    let removed = hold - (2*short + 0.5 + k*(0.5 + 0.5*short))
    let drift = (slow_top[slot] - short_top[slot])*hold/removed/(gain[k]*lsb)
    let slow_mv = slow_top[slot]*1e3
    let short_mv = short_top[slot]*1e3
    let distance_now = distance[slot]
    echo "  decision $&k: D - VIN $&distance_now LSB, TOP - TOPR $&slow_mv mV, $&short_mv mV shortened, drift $&drift LSB"
    let worst = (abs(drift) gt worst) ? abs(drift) : worst
    let k = k + 1
  end
  set code_text = "$&code"
  echo "drift_code{$code_text}_lsb = $&worst"
  let drift_lsb = (worst gt drift_lsb) ? worst : drift_lsb
  let run = run + 1
end
echo "drift_lsb = $&drift_lsb"
.endc

.end
