code_widths: array decision thresholds in forced-code conversions at 200 kS/s

.include $ROOT/spice/ophel_core.spice

.param period = 312.5n
.param rate_level = 1
.param lsb = {vref/1024}
.param start = 1u
.param second = {start + 16*period}
.param stop_time = {second + 15.25*period}
.func bitof(value, n) {floor(value/pwr(2, n)) - 2*floor(value/pwr(2, n + 1))}

.param input1 = 511.5
.param input2 = 511.5
.param input3 = 511.5
.param input4 = 511.5
.param input5 = 511.5
.param input6 = 511.5
.csparam period = {period}
.csparam second = {second}
.csparam stop_time = {stop_time}
.csparam lsb = {lsb}

* One logic line through 1 kOhm that holds its value from each decision to the next
* conversion's start. It is high while sampling and falls at its release.
.subckt decided_line line bit=0 decision=0 release=0
vline source 0 pwl(0 {vdd} {start+release} {vdd} {start+release+5n} 0
+ {start+decision} 0 {start+decision+5n} {bit*vdd} {second} {bit*vdd} {second+5n} {vdd}
+ {second+release} {vdd} {second+release+5n} 0 {second+decision} 0
+ {second+decision+5n} {bit*vdd})
rline source line 1k
.ends decided_line

* One line high from each conversion start to a fixed phase
.subckt phase_line line high_until=0
vline source 0 pwl(0 {vdd} {start+high_until} {vdd} {start+high_until+5n} 0
+ {second} 0 {second+5n} {vdd} {second+high_until} {vdd} {second+high_until+5n} 0)
rline source line 1k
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

* rate, clock and reset pins
vrate rate_source 0 {rate_level*vdd}
rrate rate_source rate 1k
* The clock leads the lines by 1 ns, as it leads the outputs of the logic.
vclk clk_source 0 pulse(0 {vdd} {start - 1n} 5n 5n {period/2 - 5n} {period})
rclk clk_source clk 1k
cclk clk 0 1p
vrst rst_source 0 {vdd}
rrst rst_source rstn 1k

* latch left idle
vlcen lcen_source 0 0
rlcen lcen_source l_lcen 1k

* sampling, Send and bus link
xsmp l_smp phase_line high_until={3.5*period}
xsnd l_snd phase_line high_until={3.5*period}
xlnk l_lnk phase_line high_until={5*period}
xup0 l_up0 phase_line high_until={5*period}

* reference on from fall 4 to fall 14, and B0 low with it
vref_on ref_on_source 0 pwl(0 0 {start+5.5*period} 0 {start+5.5*period+5n} {vdd}
+ {start+15.5*period} {vdd} {start+15.5*period+5n} 0 {second+5.5*period} 0
+ {second+5.5*period+5n} {vdd} {second+15.5*period} {vdd} {second+15.5*period+5n} 0)
rref_on ref_on_source l_ref 1k
vdn0 dn0_source 0 pwl(0 {vdd} {start+5*period} {vdd} {start+5*period+5n} 0
+ {start+5.5*period} 0 {start+5.5*period+5n} {vdd} {start+15.5*period} {vdd}
+ {start+15.5*period+5n} 0 {second} 0 {second+5n} {vdd} {second+5*period} {vdd}
+ {second+5*period+5n} 0 {second+5.5*period} 0 {second+5.5*period+5n} {vdd})
rdn0 dn0_source l_dn0 1k

* Series switches: Sp(m) opens with Send and closes at decision m-1
xsp1 l_sp1 decided_line bit=1 decision={6.5*period} release={3.5*period}
xsp2 l_sp2 decided_line bit=1 decision={7.5*period} release={3.5*period}
xsp3 l_sp3 decided_line bit=1 decision={8.5*period} release={3.5*period}
xsp4 l_sp4 decided_line bit=1 decision={9.5*period} release={3.5*period}
xsp5 l_sp5 decided_line bit=1 decision={10.5*period} release={3.5*period}
xsp6 l_sp6 decided_line bit=1 decision={11.5*period} release={3.5*period}
xsp7 l_sp7 decided_line bit=1 decision={12.5*period} release={3.5*period}
xsp8 l_sp8 decided_line bit=1 decision={13.5*period} release={3.5*period}
xsp9 l_sp9 decided_line bit=1 decision={14.5*period} release={3.5*period}

* drivers of B9..B1, decision 9-i on node Bi
xup9 l_up9 decided_line bit={bitof(code, 9)} decision={6.5*period} release={5*period}
xup8 l_up8 decided_line bit={bitof(code, 8)} decision={7.5*period} release={5*period}
xup7 l_up7 decided_line bit={bitof(code, 7)} decision={8.5*period} release={5*period}
xup6 l_up6 decided_line bit={bitof(code, 6)} decision={9.5*period} release={5*period}
xup5 l_up5 decided_line bit={bitof(code, 5)} decision={10.5*period} release={5*period}
xup4 l_up4 decided_line bit={bitof(code, 4)} decision={11.5*period} release={5*period}
xup3 l_up3 decided_line bit={bitof(code, 3)} decision={12.5*period} release={5*period}
xup2 l_up2 decided_line bit={bitof(code, 2)} decision={13.5*period} release={5*period}
xup1 l_up1 decided_line bit={bitof(code, 1)} decision={14.5*period} release={5*period}
xdn9 l_dn9 decided_line bit={1 - bitof(code, 9)} decision={6.5*period} release={5*period}
xdn8 l_dn8 decided_line bit={1 - bitof(code, 8)} decision={7.5*period} release={5*period}
xdn7 l_dn7 decided_line bit={1 - bitof(code, 7)} decision={8.5*period} release={5*period}
xdn6 l_dn6 decided_line bit={1 - bitof(code, 6)} decision={9.5*period} release={5*period}
xdn5 l_dn5 decided_line bit={1 - bitof(code, 5)} decision={10.5*period} release={5*period}
xdn4 l_dn4 decided_line bit={1 - bitof(code, 4)} decision={11.5*period} release={5*period}
xdn3 l_dn3 decided_line bit={1 - bitof(code, 3)} decision={12.5*period} release={5*period}
xdn2 l_dn2 decided_line bit={1 - bitof(code, 2)} decision={13.5*period} release={5*period}
xdn1 l_dn1 decided_line bit={1 - bitof(code, 1)} decision={14.5*period} release={5*period}

xcore vdd 0 vref vin ibias rate clk rstn clki rstni cmp
+ l_smp l_lnk l_ref l_snd l_lcen
+ l_sp1 l_sp2 l_sp3 l_sp4 l_sp5 l_sp6 l_sp7 l_sp8 l_sp9 l_up0 l_up1 l_up2 l_up3 l_up4
+ l_up5 l_up6 l_up7 l_up8 l_up9 l_dn0 l_dn1 l_dn2 l_dn3 l_dn4 l_dn5 l_dn6 l_dn7 l_dn8
+ l_dn9
+ ophel_core
.ends conversion

xrun1 conversion vin_level={input1*lsb}
xrun2 conversion vin_level={input2*lsb}
xrun3 conversion vin_level={input3*lsb}
xrun4 conversion vin_level={input4*lsb}
xrun5 conversion vin_level={input5*lsb}
xrun6 conversion vin_level={input6*lsb}

.option method=gear reltol=1e-4 rshunt=1e14
.control
* Each decision k (0..8) is run twice, with the input 0.5 LSB below its threshold near
* 1/4 of full scale and 0.5 LSB above it near 3/4, so that decision 9 also sits 0.5 LSB
* from its threshold. Only these near-threshold readings are scored.
compose inputs values 511.5 255.5 383.5 319.5 287.5 271.5 263.5 259.5 257.5
+ 512.5 768.5 640.5 704.5 736.5 752.5 760.5 764.5 766.5
let runs = length(inputs)
let reading = vector(10*runs)*0

* Convert six inputs at a time and read TOP - TOPR at the ten strobes
let group = 0
while group lt runs/6
  let number = 1
  while number le 6
    let level = inputs[group*6 + number - 1]
    set level_text = "$&level"
    set number_text = "$&number"
    alterparam input{$number_text} = $level_text
    let number = number + 1
  end
  reset
  let first = group*6 + 1
  let last = first + 5
  echo "code_widths: conversions $&first to $&last of $&runs"
  let step = period/50
  let max_step = period/8
  save xrun1.xcore.top xrun1.xcore.topr xrun2.xcore.top xrun2.xcore.topr
  save xrun3.xcore.top xrun3.xcore.topr xrun4.xcore.top xrun4.xcore.topr
  save xrun5.xcore.top xrun5.xcore.topr xrun6.xcore.top xrun6.xcore.topr
  tran $&step $&stop_time 0 $&max_step

  * Stop without a figure if the transient stopped short
  let reached = time[length(time) - 1]
  if reached lt (stop_time - 1n)
    echo "code_widths: the transient stopped at $&reached s, no figure"
    quit 1
  end
  linearize
  foreach run 1 2 3 4 5 6
    let difference = v(xrun{$run}.xcore.top) - v(xrun{$run}.xcore.topr)
    let k = 0
    while k lt 10
      let slot = (group*6 + $run - 1)*10 + k
      let reading[slot] = difference[floor((second + (6 + k)*period)/step + 0.5)]
      let k = k + 1
    end
  end
  setplot const
  let group = group + 1
end

* distances D(k) - VIN of the forced codes, in LSB
let distance = reading*0
let run = 0
while run lt runs
  let code = floor(inputs[run])
  let weight = 512
  let k = 0
  while k lt 10
    let distance[run*10 + k] = floor(code/(2*weight))*(2*weight) + weight - inputs[run]
    let weight = weight/2
    let k = k + 1
  end
  let run = run + 1
end

* Attenuation a(k): the steps into and out of each decision over those of D, then for
* decisions 0..4 a fit against D - VIN less the offset that the later decisions give. The
* fit keeps 4 to 64 LSB where it can, because TOP loads less at large swings.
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

* Input-referred error of every decision. The nearest of decisions 0..8 and decision 9
* are scored, and the error includes the sampling shift.
let near_sum = 0
let nine_sum = 0
let worst_error = 0
let worst_width = 0
let run = 0
while run lt runs
  let input = inputs[run]
  let code = floor(input)
  let shift_now = shift[run]
  echo "input $&input LSB, code $&code, offset $&shift_now LSB over decisions 5..9"
  let best = 1024
  let k = 0
  while k lt 10
    let slot = run*10 + k
    let error = reading[slot]/(gain[k]*lsb) - distance[slot]
    let top_mv = reading[slot]*1e3
    let distance_now = distance[slot]
    echo "  decision $&k: D - VIN $&distance_now LSB, TOP - TOPR $&top_mv mV, error $&error LSB"
    if (k lt 9) and (abs(distance[slot]) lt best)
      let best = abs(distance[slot])
      let near_error = error
    end
    let k = k + 1
  end
  let nine_error = error
  let near_sum = near_sum + near_error
  let nine_sum = nine_sum + nine_error
  let worst_error = (abs(near_error) gt worst_error) ? abs(near_error) : worst_error
  let worst_error = (abs(nine_error) gt worst_error) ? abs(nine_error) : worst_error
  let width = abs(nine_error - near_error)
  let worst_width = (width gt worst_width) ? width : worst_width
  let run = run + 1
end

let decision_error_lsb = worst_error
let lsb_step_error_lsb = abs(nine_sum/runs - near_sum/runs)
let code_width_difference_lsb = 2*worst_width
echo "decision_error_lsb = $&decision_error_lsb"
echo "lsb_step_error_lsb = $&lsb_step_error_lsb"
echo "code_width_difference_lsb = $&code_width_difference_lsb"
.endc

.end
