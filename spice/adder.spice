* Passive feed-forward adder, weights u : x1 : x2 = 1 : 2 : 1
.subckt adder vdd vss up un x1p x1n x2p x2n sump sumn mid vcmo p2 p2b p1r p1rb

* positive side caps, top plates on the sum node
xcup0 sump bup cap_cmim w=7.2u l=7.2u
xcup1 sump bup cap_cmim w=7.2u l=7.2u
xcx1p0 sump bx1p cap_cmim w=7.2u l=7.2u
xcx1p1 sump bx1p cap_cmim w=7.2u l=7.2u
xcx1p2 sump bx1p cap_cmim w=7.2u l=7.2u
xcx1p3 sump bx1p cap_cmim w=7.2u l=7.2u
xcx2p0 sump bx2p cap_cmim w=7.2u l=7.2u
xcx2p1 sump bx2p cap_cmim w=7.2u l=7.2u

* positive side switches
* Half-size dummies on each bottom plate take back the channel charge that the
* input switch releases when p2 ends. Without them the held sum came out about
* 35% larger than the tracked one, since that charge depends on the signal.
xrsp sump mid p1r p1rb vdd vss tgate wn=8u wp=4u l=0.3u
xtup bup up p2 p2b vdd vss tgate wn=5u wp=10u l=0.3u
xdtup bup bup p2b p2 vdd vss tgate wn=2.5u wp=5u l=0.3u
xtx1p bx1p x1p p2 p2b vdd vss tgate wn=10u wp=20u l=0.3u
xdtx1p bx1p bx1p p2b p2 vdd vss tgate wn=5u wp=10u l=0.3u
xtx2p bx2p x2p p2 p2b vdd vss tgate wn=5u wp=10u l=0.3u
xdtx2p bx2p bx2p p2b p2 vdd vss tgate wn=2.5u wp=5u l=0.3u
xrup bup vcmo p1r p1rb vdd vss tgate wn=5u wp=10u l=0.3u
xrx1p bx1p vcmo p1r p1rb vdd vss tgate wn=10u wp=20u l=0.3u
xrx2p bx2p vcmo p1r p1rb vdd vss tgate wn=5u wp=10u l=0.3u

* negative side caps, top plates on the sum node
xcun0 sumn bun cap_cmim w=7.2u l=7.2u
xcun1 sumn bun cap_cmim w=7.2u l=7.2u
xcx1n0 sumn bx1n cap_cmim w=7.2u l=7.2u
xcx1n1 sumn bx1n cap_cmim w=7.2u l=7.2u
xcx1n2 sumn bx1n cap_cmim w=7.2u l=7.2u
xcx1n3 sumn bx1n cap_cmim w=7.2u l=7.2u
xcx2n0 sumn bx2n cap_cmim w=7.2u l=7.2u
xcx2n1 sumn bx2n cap_cmim w=7.2u l=7.2u

* negative side switches
xrsn sumn mid p1r p1rb vdd vss tgate wn=8u wp=4u l=0.3u
xtun bun un p2 p2b vdd vss tgate wn=5u wp=10u l=0.3u
xdtun bun bun p2b p2 vdd vss tgate wn=2.5u wp=5u l=0.3u
xtx1n bx1n x1n p2 p2b vdd vss tgate wn=10u wp=20u l=0.3u
xdtx1n bx1n bx1n p2b p2 vdd vss tgate wn=5u wp=10u l=0.3u
xtx2n bx2n x2n p2 p2b vdd vss tgate wn=5u wp=10u l=0.3u
xdtx2n bx2n bx2n p2b p2 vdd vss tgate wn=2.5u wp=5u l=0.3u
xrun bun vcmo p1r p1rb vdd vss tgate wn=5u wp=10u l=0.3u
xrx1n bx1n vcmo p1r p1rb vdd vss tgate wn=10u wp=20u l=0.3u
xrx2n bx2n vcmo p1r p1rb vdd vss tgate wn=5u wp=10u l=0.3u
.ends adder
