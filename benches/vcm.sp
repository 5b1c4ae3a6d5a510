VCM buffer: level, current and sampling settle at both rates

.param tfast=312.5n tslow=3.125u

* supplies and reference
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 1
vref_src vref_pin 0 {vref}
rref vref_pin vref 200
cref vref 0 10p

* Logic levels: idle from 0.2 us, then a 0 to 1.0 V step on VIN at 0.5 us. The next
* sampling phase starts at 2 us (3 us slow). L_SMP and L_SND fall together after 3.5
* clock periods and the bus link opens after 5, as the SAR logic orders them.
vsmp_fast lsmp_fast 0 pwl(0 {vdd} 200n {vdd} 205n 0 2u 0 2.005u {vdd} {2u+3.5*tfast} {vdd} {2u+3.5*tfast+5n} 0)
vsnd_fast lsnd_fast 0 pwl(0 {vdd} 300n {vdd} 305n 0 2u 0 2.005u {vdd} {2u+3.5*tfast} {vdd} {2u+3.5*tfast+5n} 0)
vlnk_fast llnk_fast 0 pwl(0 {vdd} 400n {vdd} 405n 0 2u 0 2.005u {vdd} {2u+5*tfast} {vdd} {2u+5*tfast+5n} 0)
vsmp_slow lsmp_slow 0 pwl(0 {vdd} 200n {vdd} 205n 0 3u 0 3.005u {vdd} {3u+3.5*tslow} {vdd} {3u+3.5*tslow+5n} 0)
vsnd_slow lsnd_slow 0 pwl(0 {vdd} 300n {vdd} 305n 0 3u 0 3.005u {vdd} {3u+3.5*tslow} {vdd} {3u+3.5*tslow+5n} 0)
vlnk_slow llnk_slow 0 pwl(0 {vdd} 400n {vdd} 405n 0 3u 0 3.005u {vdd} {3u+5*tslow} {vdd} {3u+5*tslow+5n} 0)
vrate_fast rate_fast_pin 0 {vdd}
vrate_slow rate_slow_pin 0 0
vlow low 0 0
vvin vin_src 0 pwl(0 0 500n 0 505n 1.0)

.subckt rig VIN_SRC VREF VDD LSMP LSND LLNK RATE_PIN LOW VCM END ENDR BUSH VDD_MEAS
* pin buffers and switch gates
rrate RATE_PIN rate 1k
rsmp LSMP lsmp 1k
rsnd LSND lsnd 1k
rlnk LLNK llnk 1k
xctrl LOW rate LOW clki ratei rstni lsmp llnk LOW lsnd LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW smp smpb lnk lnkb ref refb snd sndb sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 spb1
+ spb2 spb3 spb4 spb5 spb6 spb7 spb8 spb9 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn0 dn1 dn2
+ dn3 dn4 dn5 dn6 dn7 dn8 dn9 lclk VDD 0 ctrlbuf
* VIN source: 10 kOhm divider and 2 pF pin
rin VIN_SRC vin 10k
cin vin 0 2p
* bias block on its 250 nA sink
ibias ibias 0 250n
rbias ibias 0 100meg
cbias ibias 0 1p
xbias ibias ratei pbias VDD 0 bias
* the buffer under test
xvcm VCM ratei snd sndb pbias VDD_MEAS 0 vcm
xsampler vin VREF VCM BUSH busl END ENDR smp smpb lnk lnkb ref refb snd sndb VDD 0 sampler
* array stand-ins, 1024 units of 9.8 fF each: the DAC's bottoms on BUSH, the replica's on VSS
xarray0 END BUSH cap_cmim w=40.8u l=40.8u
xarray1 END BUSH cap_cmim w=40.8u l=40.8u
xarray2 END BUSH cap_cmim w=40.8u l=40.8u
xarray3 END BUSH cap_cmim w=40.8u l=40.8u
xreplica0 ENDR 0 cap_cmim w=40.8u l=40.8u
xreplica1 ENDR 0 cap_cmim w=40.8u l=40.8u
xreplica2 ENDR 0 cap_cmim w=40.8u l=40.8u
xreplica3 ENDR 0 cap_cmim w=40.8u l=40.8u
.ends rig

* own supply ammeters for the two buffers
vmeas_fast vdd vdd_fast 0
vmeas_slow vdd vdd_slow 0
xfast vin_src vref vdd lsmp_fast lsnd_fast llnk_fast rate_fast_pin low vcm_fast end_fast endr_fast bush_fast vdd_fast rig
xslow vin_src vref vdd lsmp_slow lsnd_slow llnk_slow rate_slow_pin low vcm_slow end_slow endr_slow bush_slow vdd_slow rig

.option method=gear reltol=1e-4
.control
save v(vdd) v(vcm_fast) v(vcm_slow) v(end_fast) v(endr_fast) v(bush_fast) v(end_slow) v(endr_slow) v(bush_slow)
save v(xfast.snd) v(xslow.snd) i(vmeas_fast) i(vmeas_slow)
tran 2n 18u

* level and current, idle and late in the sampling phase
* The level that counts is the one both arrays take while sampling. At RATE=0
* the idle level is still recovering from the Send edge at 0.2 us and is only printed.
let smp_fast_from = 2u + 3*312.5n
let smp_fast_to = 2u + 3.4*312.5n
let smp_slow_from = 3u + 3*3.125u
let smp_slow_to = 3u + 3.4*3.125u
meas tran vdd_level avg v(vdd) from=1u to=1.9u
meas tran idle_fast avg v(vcm_fast) from=1u to=1.9u
meas tran idle_slow avg v(vcm_slow) from=1u to=1.9u
meas tran busy_fast avg v(vcm_fast) from=$&smp_fast_from to=$&smp_fast_to
meas tran busy_slow avg v(vcm_slow) from=$&smp_slow_from to=$&smp_slow_to
meas tran idd_idle_fast avg i(vmeas_fast) from=1u to=1.9u
meas tran idd_idle_slow avg i(vmeas_slow) from=1u to=1.9u
meas tran idd_busy_fast avg i(vmeas_fast) from=$&smp_fast_from to=$&smp_fast_to
meas tran idd_busy_slow avg i(vmeas_slow) from=$&smp_slow_from to=$&smp_slow_to
let error_fast = 1000*(busy_fast - vdd_level/2)
let error_slow = 1000*(busy_slow - vdd_level/2)
let idle_error_fast = 1000*(idle_fast - vdd_level/2)
let idle_error_slow = 1000*(idle_slow - vdd_level/2)
let vcm_error_mv = max(abs(error_fast), abs(error_slow))

* average over a conversion: Send is closed for 3.5 of 16 clock periods
let vcm_current_fast_ua = 1e6*(12.5*idd_idle_fast + 3.5*idd_busy_fast)/16
let vcm_current_slow_ua = 1e6*(12.5*idd_idle_slow + 3.5*idd_busy_slow)/16

* Sampled charge error. The charge on the array is C*(END - BUSH) and its ideal is
* C*(ENDR - VIN), with ENDR, sampled by the same follower, as the replica's reference.
* At the fall of SND, the sampling instant, this is the residual of the step. It is read
* as SND leaves VDD, because by the middle of its edge Send's NMOS has already put its
* channel charge on END. One period later, before the bus link opens, the charge also
* holds what Send, Sinn and the input gate left on the floating plates as they opened.
let snd_start = vdd_level - 0.01
meas tran sample_fast when v(xfast.snd)=$&snd_start fall=last
meas tran sample_slow when v(xslow.snd)=$&snd_start fall=last
let held_fast_time = sample_fast + 312.5n
let held_slow_time = sample_slow + 3.125u
let charge_fast_wave = v(end_fast) - v(endr_fast) - v(bush_fast) + 1.0
let charge_slow_wave = v(end_slow) - v(endr_slow) - v(bush_slow) + 1.0
meas tran residual_fast find charge_fast_wave at=$&sample_fast
meas tran residual_slow find charge_slow_wave at=$&sample_slow
meas tran held_fast find charge_fast_wave at=$&held_fast_time
meas tran held_slow find charge_slow_wave at=$&held_slow_time
let edge_fast_ns = (sample_fast - 2u - 3.5*312.5n)*1e9
let edge_slow_ns = (sample_slow - 3u - 3.5*3.125u)*1e9
echo "SND falls $&edge_fast_ns ns (fast) and $&edge_slow_ns ns (slow) after the start of the L_SND edge"
let settle_fast_lsb = abs(residual_fast)/0.977m
let settle_slow_lsb = abs(residual_slow)/0.977m
let injection_fast_lsb = (residual_fast - held_fast)/0.977m
let injection_slow_lsb = (residual_slow - held_slow)/0.977m

echo vcm_error_mv = $&vcm_error_mv
echo vcm_error_fast_mv = $&error_fast
echo vcm_error_slow_mv = $&error_slow
echo vcm_idle_error_fast_mv = $&idle_error_fast
echo vcm_idle_error_slow_mv = $&idle_error_slow
echo vcm_current_fast_ua = $&vcm_current_fast_ua
echo vcm_current_slow_ua = $&vcm_current_slow_ua
let idle_fast_ua = 1e6*idd_idle_fast
let busy_fast_ua = 1e6*idd_busy_fast
let idle_slow_ua = 1e6*idd_idle_slow
let busy_slow_ua = 1e6*idd_busy_slow
echo vcm_idle_fast_ua = $&idle_fast_ua
echo vcm_sampling_fast_ua = $&busy_fast_ua
echo vcm_idle_slow_ua = $&idle_slow_ua
echo vcm_sampling_slow_ua = $&busy_slow_ua
echo settle_fast_lsb = $&settle_fast_lsb
echo settle_slow_lsb = $&settle_slow_lsb
echo injection_fast_lsb = $&injection_fast_lsb
echo injection_slow_lsb = $&injection_slow_lsb
.endc
.end
