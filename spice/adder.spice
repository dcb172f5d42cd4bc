* Passive feed-forward adder, weights u : x1 : x2 = 1 : 2 : 1
.subckt adder vdd vss up un x1p x1n x2p x2n sump sumn mid vcmo p2 p2b p1r p1rb

* sum node resets
xrsp sump mid p1r p1rb vdd vss tgate wn=8u wp=4u l=0.3u
xrsn sumn mid p1r p1rb vdd vss tgate wn=8u wp=4u l=0.3u

* positive side branches, top plates on the sum node
xup sump up vcmo p2 p2b p1r p1rb vdd vss adder_branch
xx1p sump x1p vcmo p2 p2b p1r p1rb vdd vss adder_x1_branch
xx2p sump x2p vcmo p2 p2b p1r p1rb vdd vss adder_branch

* negative side branches
xun sumn un vcmo p2 p2b p1r p1rb vdd vss adder_branch
xx1n sumn x1n vcmo p2 p2b p1r p1rb vdd vss adder_x1_branch
xx2n sumn x2n vcmo p2 p2b p1r p1rb vdd vss adder_branch
.ends adder

* Branch of weight 1 (u and x2): 2 Cu, tracks its input in p2
* Half-size dummies on each bottom plate take back the channel charge that the
* input switch releases when p2 ends. Without them the held sum came out about
* 35% larger than the tracked one, since that charge depends on the signal.
.subckt adder_branch sum in vcmo p2 p2b p1r p1rb vdd vss
xc0 sum bottom cap_cmim w=7.2u l=7.2u
xc1 sum bottom cap_cmim w=7.2u l=7.2u
xtrack bottom in p2 p2b vdd vss tgate wn=5u wp=10u l=0.3u
xdummy bottom bottom p2b p2 vdd vss tgate wn=2.5u wp=5u l=0.3u
xreset bottom vcmo p1r p1rb vdd vss tgate wn=5u wp=10u l=0.3u
.ends adder_branch

* Branch of weight 2 (x1): 4 Cu, switches twice as wide for the same time constant
.subckt adder_x1_branch sum in vcmo p2 p2b p1r p1rb vdd vss
xc0 sum bottom cap_cmim w=7.2u l=7.2u
xc1 sum bottom cap_cmim w=7.2u l=7.2u
xc2 sum bottom cap_cmim w=7.2u l=7.2u
xc3 sum bottom cap_cmim w=7.2u l=7.2u
xtrack bottom in p2 p2b vdd vss tgate wn=10u wp=20u l=0.3u
xdummy bottom bottom p2b p2 vdd vss tgate wn=5u wp=10u l=0.3u
xreset bottom vcmo p1r p1rb vdd vss tgate wn=10u wp=20u l=0.3u
.ends adder_x1_branch
