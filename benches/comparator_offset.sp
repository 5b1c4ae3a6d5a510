OPHEL comparator offset at both rates

* The latch is clocked at the rate's frequency and INP searches for the flip point: after
* each decision INP moves towards it by 6 mV times 0.7^k plus 30 uV. The search covers
* +/-20 mV, then dithers +/-30 uV about the flip point, and the offset is INP less VCM
* averaged over the last eight decisions. The 30 uV floor keeps the latch away from deep
* metastability.

* Use trap with the forced time points below: this ran 60 of 60 mismatch samples, while gear
* stopped with "timestep too small" in a few.
.option method=trap reltol=1e-4

.param period=312.5n
.param start=1.25u
.param rate=1
.param first_step=6m
.param ratio=0.7
.param floor_step=30u

* supply with pin decoupling, and bias current
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Csupply vdd 0 10p
Ibias ibias 0 250n
Rbiaspin ibias 0 100meg
Cbiaspin ibias 0 1p

* rate level through a kit buffer
Vrate rate_src 0 {rate*vdd}
Rrate rate_src rate_in 1k
Xbufrate rate rate_in vdd 0 sg13g2_buf_1

* Drive the latch clock with 5 ns edges through 1 kOhm. With a kit buffer on LCLK about one
* mismatch sample in three stopped with "timestep too small" at a clock edge.
Vclock clock_src 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
Rclock clock_src lclk 1k

* Search: integrate a decaying current whose sign follows CMP, so INP moves one step each
* period. The search starts while the latch is in reset, a quarter period before an edge.
Bsearch 0 track i = 0.5*(1 + tanh((time-start)/(period/100))) * (first_step*exp(-(time-start)*ln(1/ratio)/period) + floor_step)/period * tanh((vdd/2-v(cmp))/0.05)
Ctrack track 0 1
Rtrack track 0 1e12
Einp inp_src 0 track 0 1
Vinp_cm inp_cm inp_src {vdd/2}

* Both inputs through a source resistance onto 30 fF, as TOP and the replica's TOP at decision 0
Rtop inp_cm top 10k
Ctop top 0 30f
Vinn inn_src 0 {vdd/2}
Rinn inn_src inn 10k
Cinn inn 0 30f

* Force time points every 0.25 ns while the latch resolves and resets. Left to itself the
* step grew to about 1 ns during regeneration and the next step failed with "timestep too
* small" in about one run in six. The source drives only a resistor.
Vbreak breakpoints 0 pwl(0 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1 2n 0 2.25n 1 
+ 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1 4n 0 4.25n 1 4.5n 0 4.75n 1 5n 0 {period/2+0n} 0 
+ {period/2+0.25n} 1 {period/2+0.5n} 0 {period/2+0.75n} 1 {period/2+1n} 0 {period/2+1.25n} 1 
+ {period/2+1.5n} 0 {period/2+1.75n} 1 {period/2+2n} 0 {period/2+2.25n} 1 {period/2+2.5n} 0 
+ {period/2+2.75n} 1 {period/2+3n} 0 {period/2+3.25n} 1 {period/2+3.5n} 0 {period/2+3.75n} 1 
+ {period/2+4n} 0 {period/2+4.25n} 1 {period/2+4.5n} 0 {period/2+4.75n} 1 {period/2+5n} 0 
+ {period/2+5.25n} 1 {period/2+5.5n} 0 {period/2+5.75n} 1 {period/2+6n} 0 {period/2+6.25n} 1 
+ {period/2+6.5n} 0 {period/2+6.75n} 1 {period/2+7n} 0 {period/2+7.25n} 1 {period/2+7.5n} 0 
+ {period/2+7.75n} 1 {period/2+8n} 0 {period/2+8.25n} 1 {period/2+8.5n} 0 {period/2+8.75n} 1 
+ {period/2+9n} 0 {period/2+9.25n} 1 {period/2+9.5n} 0 {period/2+9.75n} 1 {period/2+10n} 0 
+ {period/2+10.25n} 1 {period/2+10.5n} 0 {period/2+10.75n} 1 {period/2+11n} 0 
+ {period/2+11.25n} 1 {period/2+11.5n} 0 {period/2+11.75n} 1 {period/2+12n} 0 
+ {period/2+12.25n} 1 {period/2+12.5n} 0 {period/2+12.75n} 1 {period/2+13n} 0 
+ {period/2+13.25n} 1 {period/2+13.5n} 0 {period/2+13.75n} 1 {period/2+14n} 0 
+ {period/2+14.25n} 1 {period/2+14.5n} 0 {period/2+14.75n} 1 {period/2+15n} 0 
+ {period/2+15.25n} 1 {period/2+15.5n} 0 {period/2+15.75n} 1 {period/2+16n} 0 
+ {period/2+16.25n} 1 {period/2+16.5n} 0 {period/2+16.75n} 1 {period/2+17n} 0 
+ {period/2+17.25n} 1 {period/2+17.5n} 0 {period/2+17.75n} 1 {period/2+18n} 0 
+ {period/2+18.25n} 1 {period/2+18.5n} 0 {period/2+18.75n} 1 {period/2+19n} 0 
+ {period/2+19.25n} 1 {period/2+19.5n} 0 {period/2+19.75n} 1 {period/2+20n} 0 
+ {period/2+20.25n} 1 {period/2+20.5n} 0 {period/2+20.75n} 1 {period/2+21n} 0 
+ {period/2+21.25n} 1 {period/2+21.5n} 0 {period/2+21.75n} 1 {period/2+22n} 0 
+ {period/2+22.25n} 1 {period/2+22.5n} 0 {period/2+22.75n} 1 {period/2+23n} 0 
+ {period/2+23.25n} 1 {period/2+23.5n} 0 {period/2+23.75n} 1 {period/2+24n} 0 
+ {period/2+24.25n} 1 {period/2+24.5n} 0 {period/2+24.75n} 1 {period/2+25n} 0 {period} 0) r=0
Rbreak breakpoints 0 1meg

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
  let average_from = 28*$period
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
