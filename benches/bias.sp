OPHEL bias mirror at both rates

* supply
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

* rate levels through kit buffers
Vfast rate_fast_src 0 {vdd}
Rfast rate_fast_src rate_fast_in 1k
Xbuffast rate_fast rate_fast_in vdd 0 sg13g2_buf_1
Vslow rate_slow_src 0 0
Rslow rate_slow_src rate_slow_in 1k
Xbufslow rate_slow rate_slow_in vdd 0 sg13g2_buf_1

* bench bias current, sunk from each pin
Ifast ibias_fast 0 250n
Rfastpin ibias_fast 0 100meg
Cfastpin ibias_fast 0 1p
Islow ibias_slow 0 250n
Rslowpin ibias_slow 0 100meg
Cslowpin ibias_slow 0 1p

Xbiasfast ibias_fast rate_fast pbias_fast vdd 0 bias
Xbiasslow ibias_slow rate_slow pbias_slow vdd 0 bias

* loads: one mirror unit and a four-unit tail, drains held near the preamp source node
Vtailnode tailnode 0 {vdd/2+0.4}
XPunitfast tailnode pbias_fast vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vtailfast tail_fast_d tailnode 0
XPtailfast1 tail_fast_d pbias_fast vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtailfast2 tail_fast_d pbias_fast vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtailfast3 tail_fast_d pbias_fast vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtailfast4 tail_fast_d pbias_fast vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPunitslow tailnode pbias_slow vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vtailslow tail_slow_d tailnode 0
XPtailslow1 tail_slow_d pbias_slow vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtailslow2 tail_slow_d pbias_slow vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtailslow3 tail_slow_d pbias_slow vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtailslow4 tail_slow_d pbias_slow vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
op
let tail_fast_ua = 1e6*i(vtailfast)
let tail_slow_ua = 1e6*i(vtailslow)
let pbias_fast_v = v(pbias_fast)
let pbias_slow_v = v(pbias_slow)
let unit_ratio = i(vtailfast)/i(vtailslow)
print tail_fast_ua tail_slow_ua pbias_fast_v pbias_slow_v unit_ratio
.endc
.end
