* Reference ladder for the flash comparators
.subckt ladder vref vss r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14

* end resistors, middle tap at 0.2 of vref
xtop vref r14 vss rppd w=1u l=138.8u
xbot r0 vss vss rppd w=1u l=22u

* taps, 12.2 mV apart at 20 uA
xs0 r1 r0 vss rppd w=1u l=2.1u
xs1 r2 r1 vss rppd w=1u l=2.1u
xs2 r3 r2 vss rppd w=1u l=2.1u
xs3 r4 r3 vss rppd w=1u l=2.1u
xs4 r5 r4 vss rppd w=1u l=2.1u
xs5 r6 r5 vss rppd w=1u l=2.1u
xs6 r7 r6 vss rppd w=1u l=2.1u
xs7 r8 r7 vss rppd w=1u l=2.1u
xs8 r9 r8 vss rppd w=1u l=2.1u
xs9 r10 r9 vss rppd w=1u l=2.1u
xs10 r11 r10 vss rppd w=1u l=2.1u
xs11 r12 r11 vss rppd w=1u l=2.1u
xs12 r13 r12 vss rppd w=1u l=2.1u
xs13 r14 r13 vss rppd w=1u l=2.1u

* middle tap decoupling, 2.7 pF
* The adder resets the sum nodes to this tap every clock.
xdec0 r7 vss cap_cmim w=30u l=30u
xdec1 r7 vss cap_cmim w=30u l=30u
.ends ladder
