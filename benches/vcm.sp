VCM buffer: level, current and sampling settle at both rates

.param tfast=312.5n tslow=3.125u line_load=100f

* supplies and reference
* The supplies ramp from zero: at ss_cold ngspice finds no operating point for the
* powered arrays with their floating switch nodes. Without the supply's decoupling
* the transient stopped with "timestep too small" at node vdd at ss_cold, on an edge
* of L_SND.
vsupply vdd_pin 0 pwl(0 0 50n {vdd})
rsupply vdd_pin vdd 1
cdd vdd 0 100p
vref_src vref_pin 0 pwl(0 0 50n {vref})
rref vref_pin vref 200
cref vref 0 10p

* Logic levels. At 200 kS/s the previous sampling instant falls 12.5 clock periods
* before the next sampling phase starts at 5 us, so VCM recovers from the opening of
* the section switches for as long as in a conversion, and VIN steps from 0 to 1.0 V
* after it. At 20 kS/s the sampling phase starts at 3 us, only 2.7 us after the
* previous instant, which leaves VCM further off and reads the settle high. L_SMP,
* L_SND and every L_SP fall together after 3.5 clock periods, and the bus link and
* drivers release after 5, as the SAR logic orders them.
.param fast_start=5u fast_last={5u-12.5*tfast}
vsmp_fast lsmp_fast 0 pwl(0 0 50n {vdd} {fast_last} {vdd} {fast_last+5n} 0 {fast_start} 0 {fast_start+5n} {vdd} {fast_start+3.5*tfast} {vdd} {fast_start+3.5*tfast+5n} 0)
vsnd_fast lsnd_fast 0 pwl(0 0 50n {vdd} {fast_last} {vdd} {fast_last+5n} 0 {fast_start} 0 {fast_start+5n} {vdd} {fast_start+3.5*tfast} {vdd} {fast_start+3.5*tfast+5n} 0)
vlnk_fast llnk_fast 0 pwl(0 0 50n {vdd} {fast_last+1.5*tfast} {vdd} {fast_last+1.5*tfast+5n} 0 {fast_start} 0 {fast_start+5n} {vdd} {fast_start+5*tfast} {vdd} {fast_start+5*tfast+5n} 0)
vsmp_slow lsmp_slow 0 pwl(0 0 50n {vdd} 200n {vdd} 205n 0 3u 0 3.005u {vdd} {3u+3.5*tslow} {vdd} {3u+3.5*tslow+5n} 0)
vsnd_slow lsnd_slow 0 pwl(0 0 50n {vdd} 300n {vdd} 305n 0 3u 0 3.005u {vdd} {3u+3.5*tslow} {vdd} {3u+3.5*tslow+5n} 0)
vlnk_slow llnk_slow 0 pwl(0 0 50n {vdd} 400n {vdd} 405n 0 3u 0 3.005u {vdd} {3u+5*tslow} {vdd} {3u+5*tslow+5n} 0)
vrate_fast rate_fast_pin 0 pwl(0 0 50n {vdd})
vrate_slow rate_slow_pin 0 0
vlow low 0 0
vvin_fast vin_fast 0 pwl(0 0 {fast_last+0.5*tfast} 0 {fast_last+0.5*tfast+5n} 1.0)
vvin_slow vin_slow 0 pwl(0 0 500n 0 505n 1.0)

.subckt rig VIN_SRC VREF VDD LSMP LSND LLNK RATE_PIN LOW VCM END ENDR BUSH VDD_MEAS
* pin buffers and switch gates
* Each logic line carries the wire load of a routed logic output. With the bare
* buffer gates there, the transient stopped with "timestep too small" at ss_cold on
* the edges of L_SND.
rrate RATE_PIN rate 1k
rsmp LSMP lsmp 1k
csmp lsmp 0 {line_load}
rsnd LSND lsnd 1k
csnd lsnd 0 {line_load}
rlnk LLNK llnk 1k
clnk llnk 0 {line_load}
rsp1 LSND lsp1 1k
csp1 lsp1 0 {line_load}
rsp2 LSND lsp2 1k
csp2 lsp2 0 {line_load}
rsp3 LSND lsp3 1k
csp3 lsp3 0 {line_load}
rsp4 LSND lsp4 1k
csp4 lsp4 0 {line_load}
rsp5 LSND lsp5 1k
csp5 lsp5 0 {line_load}
rsp6 LSND lsp6 1k
csp6 lsp6 0 {line_load}
rsp7 LSND lsp7 1k
csp7 lsp7 0 {line_load}
rsp8 LSND lsp8 1k
csp8 lsp8 0 {line_load}
rsp9 LSND lsp9 1k
csp9 lsp9 0 {line_load}
rup0 LLNK lup0 1k
cup0 lup0 0 {line_load}
rup1 LLNK lup1 1k
cup1 lup1 0 {line_load}
rup2 LLNK lup2 1k
cup2 lup2 0 {line_load}
rup3 LLNK lup3 1k
cup3 lup3 0 {line_load}
rup4 LLNK lup4 1k
cup4 lup4 0 {line_load}
rup5 LLNK lup5 1k
cup5 lup5 0 {line_load}
rup6 LLNK lup6 1k
cup6 lup6 0 {line_load}
rup7 LLNK lup7 1k
cup7 lup7 0 {line_load}
rup8 LLNK lup8 1k
cup8 lup8 0 {line_load}
rup9 LLNK lup9 1k
cup9 lup9 0 {line_load}
rdn0 LLNK ldn0 1k
cdn0 ldn0 0 {line_load}
rdn1 LLNK ldn1 1k
cdn1 ldn1 0 {line_load}
rdn2 LLNK ldn2 1k
cdn2 ldn2 0 {line_load}
rdn3 LLNK ldn3 1k
cdn3 ldn3 0 {line_load}
rdn4 LLNK ldn4 1k
cdn4 ldn4 0 {line_load}
rdn5 LLNK ldn5 1k
cdn5 ldn5 0 {line_load}
rdn6 LLNK ldn6 1k
cdn6 ldn6 0 {line_load}
rdn7 LLNK ldn7 1k
cdn7 ldn7 0 {line_load}
rdn8 LLNK ldn8 1k
cdn8 ldn8 0 {line_load}
rdn9 LLNK ldn9 1k
cdn9 ldn9 0 {line_load}
xctrl LOW rate LOW clki ratei rstni lsmp llnk LOW lsnd lsp1 lsp2 lsp3 lsp4 lsp5
+ lsp6 lsp7 lsp8 lsp9 lup0 lup1 lup2 lup3 lup4 lup5 lup6 lup7 lup8 lup9 ldn0
+ ldn1 ldn2 ldn3 ldn4 ldn5 ldn6 ldn7 ldn8 ldn9 LOW smp smpb lnk lnkb ref refb snd
+ sndb sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 spb1 spb2 spb3 spb4 spb5 spb6 spb7 spb8 spb9 dp0
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 lclk VDD 0
+ ctrlbuf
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
* both arrays with their section and series switches, as in ophel_core
xdac top END BUSH busl dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn0 dn1 dn2 dn3 dn4 dn5 dn6
+ dn7 dn8 dn9 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 spb1 spb2 spb3 spb4 spb5 spb6 spb7 spb8
+ spb9 VCM snd sndb VDD 0 jsdac
xreplica topr ENDR 0 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 spb1 spb2 spb3 spb4 spb5 spb6 spb7
+ spb8 spb9 VCM snd sndb VDD 0 jsdac
* comparator input stage on both tops
xpreamp top topr outp outn ratei pbias VDD 0 preamp
.ends rig

* own supply ammeters for the two buffers
vmeas_fast vdd vdd_fast 0
vmeas_slow vdd vdd_slow 0
xfast vin_fast vref vdd lsmp_fast lsnd_fast llnk_fast rate_fast_pin low vcm_fast end_fast endr_fast bush_fast vdd_fast rig
xslow vin_slow vref vdd lsmp_slow lsnd_slow llnk_slow rate_slow_pin low vcm_slow end_slow endr_slow bush_slow vdd_slow rig

.option method=gear reltol=1e-4 rshunt=1e14
.control
save v(vdd) v(vcm_fast) v(vcm_slow) v(end_fast) v(endr_fast) v(bush_fast) v(end_slow) v(endr_slow) v(bush_slow)
save v(xfast.snd) v(xslow.snd) i(vmeas_fast) i(vmeas_slow)
save v(xfast.xdac.b0) v(xfast.xdac.b1) v(xfast.xdac.b2) v(xfast.xdac.b3) v(xfast.xdac.b4)
save v(xfast.xdac.b5) v(xfast.xdac.b6) v(xfast.xdac.b7) v(xfast.xdac.b8) v(xfast.xdac.b9)
save v(xslow.xdac.b0) v(xslow.xdac.b1) v(xslow.xdac.b2) v(xslow.xdac.b3) v(xslow.xdac.b4)
save v(xslow.xdac.b5) v(xslow.xdac.b6) v(xslow.xdac.b7) v(xslow.xdac.b8) v(xslow.xdac.b9)
tran 2n 18u

* level and current, idle and late in the sampling phase
* The level that counts is the one both arrays take while sampling. At RATE=0
* the idle level is still recovering from the Send edge at 0.3 us and is only printed.
let fast_start = 5u
let idle_fast_from = fast_start - 1*312.5n
let smp_fast_from = fast_start + 3*312.5n
let smp_fast_to = fast_start + 3.4*312.5n
let smp_slow_from = 3u + 3*3.125u
let smp_slow_to = 3u + 3.4*3.125u
meas tran vdd_level avg v(vdd) from=1u to=1.9u
meas tran idle_fast avg v(vcm_fast) from=$&idle_fast_from to=$&fast_start
meas tran idle_slow avg v(vcm_slow) from=1u to=1.9u
meas tran busy_fast avg v(vcm_fast) from=$&smp_fast_from to=$&smp_fast_to
meas tran busy_slow avg v(vcm_slow) from=$&smp_slow_from to=$&smp_slow_to
meas tran idd_idle_fast avg i(vmeas_fast) from=$&idle_fast_from to=$&fast_start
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

* Sampled charge error. The tops are joined by Sp while sampling, so END stands for
* every top, and the bottoms are weighted by their units (B0 and section 0's unit on
* BUSH one each, Bi 2^i). The charge is then C*(END - bottoms) and its ideal is
* C*(ENDR - VIN), with ENDR, sampled by the same follower, as the replica's reference.
* The residual of the step is read as L_SND starts to fall, about 3 ns before SND.
* The series-switch lines fall on smaller buffers and kick the tops, and the bottoms
* with them, before SND leaves VDD, so a charge read on the SND edge already holds
* switch charge. The 3 ns left out make the residual read about 2% high. Once Sp
* opens, END and the bottoms describe section 9 alone, so the charge left by the
* switches as they open is read on the decisions in the code-widths bench, not here.
let snd_start = vdd_level - 0.01
meas tran sample_fast when v(xfast.snd)=$&snd_start fall=last
meas tran sample_slow when v(xslow.snd)=$&snd_start fall=last
let settled_fast_time = fast_start + 3.5*312.5n
let settled_slow_time = 3u + 3.5*3.125u
let bottom_fast = (v(bush_fast) + v(xfast.xdac.b0) + 2*v(xfast.xdac.b1) + 4*v(xfast.xdac.b2) + 8*v(xfast.xdac.b3) + 16*v(xfast.xdac.b4) + 32*v(xfast.xdac.b5) + 64*v(xfast.xdac.b6) + 128*v(xfast.xdac.b7) + 256*v(xfast.xdac.b8) + 512*v(xfast.xdac.b9))/1024
let bottom_slow = (v(bush_slow) + v(xslow.xdac.b0) + 2*v(xslow.xdac.b1) + 4*v(xslow.xdac.b2) + 8*v(xslow.xdac.b3) + 16*v(xslow.xdac.b4) + 32*v(xslow.xdac.b5) + 64*v(xslow.xdac.b6) + 128*v(xslow.xdac.b7) + 256*v(xslow.xdac.b8) + 512*v(xslow.xdac.b9))/1024
let charge_fast_wave = v(end_fast) - v(endr_fast) - bottom_fast + 1.0
let charge_slow_wave = v(end_slow) - v(endr_slow) - bottom_slow + 1.0
meas tran residual_fast find charge_fast_wave at=$&settled_fast_time
meas tran residual_slow find charge_slow_wave at=$&settled_slow_time
let edge_fast_ns = (sample_fast - fast_start - 3.5*312.5n)*1e9
let edge_slow_ns = (sample_slow - 3u - 3.5*3.125u)*1e9
echo "SND falls $&edge_fast_ns ns (fast) and $&edge_slow_ns ns (slow) after the start of the L_SND edge"
let settle_fast_lsb = abs(residual_fast)/0.977m
let settle_slow_lsb = abs(residual_slow)/0.977m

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
.endc
.end
