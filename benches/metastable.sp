OPHEL comparator at a balanced input

* Both inputs sit at VCM exactly, so the nominal comparator has no input at all and every
* decision starts from the metastable point. A whole-converter transient must get through
* such decisions when an input lies within a small fraction of an LSB of a transition, so
* this deck runs with the same solver options as benches/convert.sp and counts the clock
* periods it completes. A run that stops with "timestep too small" prints no figure.
.option method=gear reltol=1e-4 rshunt=1e14 itl4=100

.param rate=1
.param period=312.5n

* supply, bias current and rate level
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ibias ibias 0 250n
Rbiaspin ibias 0 100meg
Cbiaspin ibias 0 1p
Vrate rate_src 0 {rate*vdd}
Rrate rate_src rate_in 1k
Xbufrate rate rate_in vdd 0 sg13g2_buf_1

* latch clock through a kit gate, as ctrlbuf drives it
Vclock clock_src 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
Rclock clock_src clock_in 1k
Venable enable 0 {vdd}
Xgate lclk clock_in enable vdd 0 sg13g2_and2_1

* both inputs at VCM through 10 kOhm onto 30 fF, as TOP and the replica's TOP
Vcm vcm 0 {vdd/2}
Rtop vcm top 10k
Ctop top 0 30f
Rinn vcm inn 10k
Cinn inn 0 30f

Xbias ibias rate pbias vdd 0 bias
Xpreamp top inn outp outn rate pbias vdd 0 preamp
Xlatch outp outn lclk cmp cmpb vdd 0 latch

.control
save v(lclk) v(cmp)
foreach r 0 1
  if $r = 0
    set period = 3.125e-6
  else
    set period = 312.5e-9
  end
  let end_time = 20.25*$period
  alterparam period = $period
  alterparam rate = $r
  reset
  tran 5n $&end_time 0 20n
  let periods = floor(time[length(time) - 1]/$period)
  if $r = 0
    echo "periods_slow = $&periods"
  else
    echo "periods_fast = $&periods"
  end
end
.endc
.end
