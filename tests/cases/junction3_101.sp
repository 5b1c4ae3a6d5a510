Three-bit junction-split array, code 101, ideal parts
* A test case for the energy meter: sections of 2C, 2C and 4C, C = 1 pF, Vref = 1 V.
* By charge conservation the steps draw 1/2, 1/4 and 9/8 C*Vref^2, 15/8 pJ in all.

.param cu=1p
vref ref 0 1.0
vin in 0 0.7

* tops sampled to ground through the joined chain
stop t2 0 ts 0 switch
vts ts 0 pwl(0 1 1.00u 1 1.01u 0)
sp1 t0 t1 p1 0 switch
sp2 t1 t2 p2 0 switch

* sections: 0 on nm and nh, 1 on n0, 2 on n0 and n1
c0a t0 nm {cu}
c0b t0 nh {cu}
c1 t1 n0 {2*cu}
c2a t2 n0 {2*cu}
c2b t2 n1 {2*cu}

* bottom plates: s samples, h to reference, l to ground
snms nm in smp 0 switch
snml nm 0 nml 0 switch
snhs nh in smp 0 switch
snhh nh ref nhh 0 switch
sn0s n0 in smp 0 switch
sn0h n0 ref n0h 0 switch
sn0l n0 0 n0l 0 switch
sn1s n1 in smp 0 switch
sn1h n1 ref n1h 0 switch
sn1l n1 0 n1l 0 switch

vsmp smp 0 pwl(0 1 1.05u 1 1.06u 0)

* step 0: half reference on section 0; step 1: b0=1, join 1; step 2: b1=0, join 2
vp1 p1 0 pwl(0 1 1.02u 1 1.03u 0 3.02u 0 3.03u 1)
vp2 p2 0 pwl(0 1 1.02u 1 1.03u 0 4.02u 0 4.03u 1)
vnml nml 0 pwl(0 0 2.00u 0 2.01u 1)
vnhh nhh 0 pwl(0 0 2.00u 0 2.01u 1)
vn0h n0h 0 pwl(0 0 3.00u 0 3.01u 1)
vn0l n0l 0 0
vn1h n1h 0 0
vn1l n1l 0 pwl(0 0 4.00u 0 4.01u 1)

.model switch sw vt=0.5 vh=0 ron=1k roff=1e12
.tran 1n 5u 0 0.5n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata energy.txt v(ref) i(vref)
.endc
.end
