OPHEL comparator input-referred noise at both rates

* ngspice has no periodic noise analysis and its devices are silent in transient, so this
* is an estimate from .noise. The preamplifier part is the output noise of bias and preamp,
* integrated from 100 Hz to 1 GHz and divided by the low-frequency gain squared. The band
* starts well below the 20 kS/s conversion rate, so flicker noise that moves between
* conversions is counted, and ends over a hundred times above the output pole at either
* rate. Hand figure for the preamp: 2nkT/(A*Cout) with n = 1.3, A = 4, Cout = 65 fF gives
* 0.23 mV at 105 C. At ff_hot and RATE=0 the gain falls to about 2.5, which the preamp's
* switched output cap makes up. The latch part is the input-referred white noise of a replica of the
* latch input stage (2 x 4kT*gamma/gm), integrated over 1/(2*Tint), where Tint runs from
* the clock edge until a latch output node leaves VSS; it is referred through the preamp gain.

.param rate=1

* supply and bias current
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Ibias ibias 0 250n
Rbiaspin ibias 0 100meg
Cbiaspin ibias 0 1p

* rate level through a kit buffer; the latch clock rises once, at 50 ns, with a 5 ns edge
Vrate rate_src 0 {rate*vdd}
Rrate rate_src rate_in 1k
Xbufrate rate rate_in vdd 0 sg13g2_buf_1
Vclock clock_src 0 pwl(0 0 50n 0 55n {vdd})
Rclock clock_src lclk 1k

* TOP at decision 0: two units and 10 fF of parasitic, held at VCM through a noiseless resistor
Vcm vcm 0 {vdd/2}
Rtop vcm top 1g noisy=0
Ctop top 0 30f

* INN on the replica's TOP at decision 0, the same load as TOP, driven by the test source
Vinn inn_src 0 dc {vdd/2} ac 1
Rinn inn_src inn 1k noisy=0
Cinn inn 0 30f

Xbias ibias rate pbias vdd 0 bias
Xpreamp top inn outp outn rate pbias vdd 0 preamp
Xlatch outp outn lclk cmp cmpb vdd 0 latch

* Replica of the latch input stage at its evaluation bias, drains held near mid-integration.
* Keep its sizes equal to the tail and input pair of spice/latch.spice.
Egatep gatep_dc 0 outp 0 1
Egaten gaten 0 outn 0 1
Vreplica gatep gatep_dc dc 0 ac 1
XPreptail reptail 0 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPrepp repx1 gatep reptail vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPrepn repx2 gaten reptail vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vrepx1 repx1 repdrain 0
Vrepx2 repx2 repdrain 0
Vrepdrain repdrain 0 0.2
Hrep1 repout repmid Vrepx1 1
Hrep2 repmid 0 Vrepx2 -1

.control
* slow rate first, then fast
foreach r 0 1
  alterparam rate = $r
  reset

  * low-frequency gain
  ac dec 10 100 1k
  let gain_lf = mag(v(outp,outn))
  let gain = gain_lf[0]
  set gain = "$&gain"

  * preamp output noise over the band
  noise v(outp,outn) vinn dec 20 100 1g
  setplot previous
  let power = onoise_spectrum^2
  let area = integ(power)
  let preamp_mv = 1e3*sqrt(area[length(area)-1])/$gain
  set preamp_mv = "$&preamp_mv"

  * latch replica input noise density at 100 MHz, in its white region
  noise v(repout) vreplica dec 10 1meg 1g
  setplot previous
  let density = inoise_spectrum[20]
  set density = "$&density"

  * latch integration time
  tran 0.01n 70n
  meas tran t_clock when v(lclk)={vdd/2} rise=1
  meas tran t_y1 when v(xlatch.y1)={0.1*vdd} rise=1
  meas tran t_y2 when v(xlatch.y2)={0.1*vdd} rise=1
  let t_int = (t_y1 + t_y2)/2 - t_clock
  let latch_mv = 1e3*$density/sqrt(2*t_int)/$gain
  let total_mv = sqrt($preamp_mv^2 + latch_mv^2)
  echo "rate $r: gain $gain, preamp $preamp_mv mV, latch $&latch_mv mV over Tint $&t_int s"
  if $r = 0
    set noise_slow = "$&total_mv"
  else
    set noise_fast = "$&total_mv"
  end
end
echo "noise_slow_mv = $noise_slow"
echo "noise_fast_mv = $noise_fast"
.endc
.end
