OPHEL preamp DC sweep up and down at both rates

* A latching load would hold its state through the zero crossing, so the up and down
* sweeps would cross at different inputs. Each DC point starts from the previous one.

.param rate=1

* supply and bias current
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ibias ibias 0 250n
Rbiaspin ibias 0 100meg
Cbiaspin ibias 0 1p

* rate level through a kit buffer; latch held in reset as its load
Vrate rate_src 0 {rate*vdd}
Rrate rate_src rate_in 1k
Xbufrate rate rate_in vdd 0 sg13g2_buf_1
Vclock clock_src 0 0
Rclock clock_src clock_in 1k
Xbufclock lclk clock_in vdd 0 sg13g2_buf_1

* differential input around VCM
Vcm vcm 0 {vdd/2}
Vdiff inp_src vcm 0
Rtop inp_src top 10k
Rinn vcm inn 10k

Xbias ibias rate pbias vdd 0 bias
Xpreamp top inn outp outn rate pbias vdd 0 preamp
Xlatch outp outn lclk cmp cmpb vdd 0 latch

.control
foreach r 0 1
  alterparam rate = $r
  reset

  * up, then down from the far end
  dc vdiff -30m 30m 0.05m
  let output = v(outp) - v(outn)
  meas dc cross_up when output=0 cross=1
  meas dc out_minus find output at=-1m
  meas dc out_plus find output at=1m
  let gain = (out_plus - out_minus)/2m
  set gain = "$&gain"
  set cross_up = "$&cross_up"
  dc vdiff 30m -30m -0.05m
  let output = v(outp) - v(outn)
  meas dc cross_down when output=0 cross=1
  let difference = 1e3*abs($cross_up - cross_down)
  echo "rate $r: crossing up $cross_up V, down $&cross_down V, gain $gain"
  if $r = 0
    set gain_slow = "$gain"
    set hysteresis_slow = "$&difference"
  else
    set gain_fast = "$gain"
    set hysteresis_fast = "$&difference"
  end
end
echo "gain_slow = $gain_slow"
echo "gain_fast = $gain_fast"
if $hysteresis_slow > $hysteresis_fast
  echo "hysteresis_mv = $hysteresis_slow"
else
  echo "hysteresis_mv = $hysteresis_fast"
end
.endc
.end
