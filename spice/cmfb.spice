* Switched-capacitor common-mode feedback
.subckt cmfb vdd vss outp outn cmfb vcmo vbn p1 p1b p2 p2b

* sense caps, outputs to the control node
xcsp outp cmfb cap_cmim w=7.2u l=7.2u
xcsn outn cmfb cap_cmim w=7.2u l=7.2u

* refresh caps, charged to vcmo - vbn in p2 and put across the sense caps in p1
* Refreshing in p2 keeps them off the outputs while the integrator settles.
xcrp rtp rbp cap_cmim w=7.2u l=7.2u
xcrn rtn rbn cap_cmim w=7.2u l=7.2u

* p2: charge
xs1p rtp vcmo p2 p2b vdd vss tgate wn=2u wp=4u l=0.3u
xs2p rbp vbn p2 p2b vdd vss tgate wn=2u wp=4u l=0.3u
xs1n rtn vcmo p2 p2b vdd vss tgate wn=2u wp=4u l=0.3u
xs2n rbn vbn p2 p2b vdd vss tgate wn=2u wp=4u l=0.3u

* p1: share
xs3p rtp outp p1 p1b vdd vss tgate wn=2u wp=4u l=0.3u
xs4p rbp cmfb p1 p1b vdd vss tgate wn=2u wp=4u l=0.3u
xs3n rtn outn p1 p1b vdd vss tgate wn=2u wp=4u l=0.3u
xs4n rbn cmfb p1 p1b vdd vss tgate wn=2u wp=4u l=0.3u
.ends cmfb
