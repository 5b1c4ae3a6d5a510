OPHEL whole converter, DC inputs just above 1/4 and 1/2 of full scale with d_cosim logic
* Inputs of 258.3 and 514.5 LSB of 1/1024 V at 200 kS/s, where the first decisions
* sit closest to their thresholds among ordinary DC inputs. Each is converted after
* the other input and again after itself. Each input steps 100 ns before its own
* sampling phase starts. Conversion 0 (0.5 V) settles the circuit after reset and
* is not scored.

.include $ROOT/spice/ophel_core.spice

* Ramp the supplies from zero: the operating point of a powered array with every
* switch open has no solution that ngspice can find.
vdd vdd_source 0 pwl(0 0 50n {vdd})
rdd vdd_source vdd 1
vref vref_source 0 pwl(0 0 50n {vref})
rref vref_source vref 200
cref vref 0 10p

* input divider: 10 kOhm Thevenin resistance, 2 pF at the pin
vin vin_source 0 pwl(0 0 50n 0.5 5.900u 0.5 5.905u 0.252246 10.900u 0.252246 10.905u
+ 0.502441 20.900u 0.502441 20.905u 0.252246)
rin vin_source vin 10k
cin vin 0 2p

* bias current sunk from the pin
ibias ibias 0 250n
rbias ibias 0 100meg
cbias ibias 0 1p

* clock: 3.2 MHz from 1 us
vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 151.25n 312.5n)
rclk clk_source clk 1k
* 1 pF of pad and wiring on the clock pin. With the bare gate of the pin buffer there,
* the transient stopped with "timestep too small" on a falling clock edge at ss_cold.
cclk clk 0 1p
vrate rate_source 0 {vdd}
rrate rate_source rate 1k
* Reset falls after power-up so that the logic sees the edge its asynchronous
* reset acts on.
vrst rst_source 0 pwl(0 0 50n {vdd} 0.2u {vdd} 0.205u 0 0.9u 0 0.905u {vdd})
rrst rst_source rstn 1k

xcore vdd 0 vref vin ibias rate clk rstn clki rstni cmp
+ l_smp l_lnk l_ref l_snd l_lcen
+ l_sp1 l_sp2 l_sp3 l_sp4 l_sp5 l_sp6 l_sp7 l_sp8 l_sp9 l_up0 l_up1 l_up2 l_up3 l_up4
+ l_up5 l_up6 l_up7 l_up8 l_up9 l_dn0 l_dn1 l_dn2 l_dn3 l_dn4 l_dn5 l_dn6 l_dn7 l_dn8
+ l_dn9
+ ophel_core

* SAR logic through d_cosim
.model logic d_cosim simulation="$ROOT/build/cosim/ophel_sar.so" delay=200p
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
alogic_in [clki rstni cmp] [dclk drstn dcmp] to_logic
alogic [dclk drstn dcmp]
+ [dsmp dlnk dref dsnd dlcen dsp9 dsp8 dsp7 dsp6 dsp5 dsp4 dsp3 dsp2 dsp1
+ dup9 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3
+ ddn2 ddn1 ddn0 ddrdy ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1
+ ddout0 ]
+ logic
alogic_out [dsmp dlnk dref dsnd dlcen dsp9 dsp8 dsp7 dsp6 dsp5 dsp4 dsp3 dsp2 dsp1
+ dup9 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3
+ ddn2 ddn1 ddn0 ddrdy ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1
+ ddout0 ]
+ [l_smp l_lnk l_ref l_snd l_lcen l_sp9 l_sp8 l_sp7 l_sp6 l_sp5 l_sp4 l_sp3 l_sp2 l_sp1
+ l_up9 l_up8 l_up7 l_up6 l_up5 l_up4 l_up3 l_up2 l_up1 l_up0 l_dn9 l_dn8 l_dn7 l_dn6
+ l_dn5 l_dn4 l_dn3 l_dn2 l_dn1 l_dn0 drdy d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ]
+ from_logic

* Stop just after conversion 6 starts: its ready edge carries the code of conversion 5.
.option method=gear reltol=1e-4 rshunt=1e14 itl4=100
.tran 10n 31.2u 0 20n
.control
* conversions scored by tools/codes_post.tcl against the input at each sampling
* instant, counted from the first after reset
echo "conversions 6" > windows_plan.txt
echo "level quarter 1 4 5" >> windows_plan.txt
echo "level half 2 3" >> windows_plan.txt

save vin_source xcore.snd drdy d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
run
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize
wrdata windows_codes.txt vin_source xcore.snd drdy d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
.endc
.end
