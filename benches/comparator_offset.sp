OPHEL comparator offset at both rates

* The latch is clocked at the rate's frequency and INP tracks the flip point by successive
* approximation: after each decision INP moves 6 mV times 0.7^k towards the flip point, so
* 30 decisions cover +/-20 mV and end far below 0.1 mV. The offset is where INP settles,
* measured from INN at VCM.

.option method=gear reltol=1e-4

.param period=312.5n
.param start=1.25u
.param rate=1
.param first_step=6m
.param ratio=0.7

* supply and bias current
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Csupply vdd 0 10p
Ibias ibias 0 250n
Rbiaspin ibias 0 100meg
Cbiaspin ibias 0 1p

* rate level and latch clock through kit buffers
Vrate rate_src 0 {rate*vdd}
Rrate rate_src rate_in 1k
Xbufrate rate rate_in vdd 0 sg13g2_buf_1
Vclock clock_src 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
Rclock clock_src clock_in 1k
Xbufclock lclk clock_in vdd 0 sg13g2_buf_1

* Search: integrate a decaying current whose sign follows CMP, so INP moves one step each
* period. The search starts while the latch is in reset, a quarter period before an edge.
Bsearch 0 track i = 0.5*(1 + tanh((time-start)/(period/100))) * first_step/period * exp(-(time-start)*ln(1/ratio)/period) * tanh((vdd/2-v(cmp))/0.05)
Ctrack track 0 1
Rtrack track 0 1e12
Einp inp_src 0 track 0 1
Vinp_cm inp_cm inp_src {vdd/2}

* INP through a source resistance onto TOP-like 30 fF; INN on Cinn at VCM
Rtop inp_cm top 10k
Ctop top 0 30f
Vinn inn_src 0 {vdd/2}
Rinn inn_src inn 10k
Cinn inn 0 1p

Xbias ibias rate pbias vdd 0 bias
Xpreamp top inn outp outn rate pbias vdd 0 preamp
Xlatch outp outn lclk cmp cmpb vdd 0 latch

.control
save v(track) v(cmp)
* slow rate first, then fast
foreach r 0 1
  if $r = 0
    set period = 3.125e-6
  else
    set period = 312.5e-9
  end
  let start_time = 4.25*$period
  let end_time = 36*$period
  let average_from = 35*$period
  let t_step = $period/20
  alterparam period = $period
  alterparam start = $&start_time
  alterparam rate = $r
  reset
  tran $&t_step $&end_time
  meas tran track_end avg v(track) from=$&average_from to=$&end_time
  let offset_mv = 1e3*track_end
  if $r = 0
    set offset_slow = "$&offset_mv"
  else
    set offset_fast = "$&offset_mv"
  end
end
echo "offset_slow_mv = $offset_slow"
echo "offset_fast_mv = $offset_fast"
.endc
.end
