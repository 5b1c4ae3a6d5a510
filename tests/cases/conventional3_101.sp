Three-bit conventional array, code 101, ideal parts
* A test case for the energy meter: 4C 2C C and a C dummy, C = 1 pF, Vref = 1 V.
* By charge conservation the steps draw 2, 1/2 and 13/8 C*Vref^2, 33/8 pJ in all.

.param cu=1p
vref ref 0 1.0
vin in 0 0.7

* top plate sampled to ground
stop top 0 ts 0 switch
vts ts 0 pwl(0 1 1.00u 1 1.01u 0)

* array
c4 top b4 {4*cu}
c2 top b2 {2*cu}
c1 top b1 {cu}
cd top bd {cu}

* bottom plates: s samples, h to reference, l to ground
s4s b4 in s4s 0 switch
s4h b4 ref s4h 0 switch
s2s b2 in s2s 0 switch
s2h b2 ref s2h 0 switch
s2l b2 0 s2l 0 switch
s1s b1 in s1s 0 switch
s1h b1 ref s1h 0 switch
s1l b1 0 s1l 0 switch
sds bd in sds 0 switch
sdl bd 0 sdl 0 switch

vs4s s4s 0 pwl(0 1 1.05u 1 1.06u 0)
vs2s s2s 0 pwl(0 1 1.05u 1 1.06u 0)
vs1s s1s 0 pwl(0 1 1.05u 1 1.06u 0)
vsds sds 0 pwl(0 1 1.05u 1 1.06u 0)

* step 0: MSB high; step 1: b0=1 stays, next high; step 2: b1=0, LSB high
vs4h s4h 0 pwl(0 0 2.00u 0 2.01u 1)
vs2h s2h 0 pwl(0 0 3.02u 0 3.03u 1 4.00u 1 4.01u 0)
vs2l s2l 0 pwl(0 0 2.00u 0 2.01u 1 3.00u 1 3.01u 0 4.02u 0 4.03u 1)
vs1h s1h 0 pwl(0 0 4.02u 0 4.03u 1)
vs1l s1l 0 pwl(0 0 2.00u 0 2.01u 1 4.00u 1 4.01u 0)
vsdl sdl 0 pwl(0 0 2.00u 0 2.01u 1)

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
