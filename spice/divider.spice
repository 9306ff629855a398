.subckt divider vout tap vss

* seventeen equal units, seven above the tap and ten below, 2.5 kohm each
xr1 vout u1 vss rppd w=2e-6 l=19.2e-6 b=0
xr2 u1 u2 vss rppd w=2e-6 l=19.2e-6 b=0
xr3 u2 u3 vss rppd w=2e-6 l=19.2e-6 b=0
xr4 u3 u4 vss rppd w=2e-6 l=19.2e-6 b=0
xr5 u4 u5 vss rppd w=2e-6 l=19.2e-6 b=0
xr6 u5 u6 vss rppd w=2e-6 l=19.2e-6 b=0
xr7 u6 tap vss rppd w=2e-6 l=19.2e-6 b=0
xr8 tap l1 vss rppd w=2e-6 l=19.2e-6 b=0
xr9 l1 l2 vss rppd w=2e-6 l=19.2e-6 b=0
xr10 l2 l3 vss rppd w=2e-6 l=19.2e-6 b=0
xr11 l3 l4 vss rppd w=2e-6 l=19.2e-6 b=0
xr12 l4 l5 vss rppd w=2e-6 l=19.2e-6 b=0
xr13 l5 l6 vss rppd w=2e-6 l=19.2e-6 b=0
xr14 l6 l7 vss rppd w=2e-6 l=19.2e-6 b=0
xr15 l7 l8 vss rppd w=2e-6 l=19.2e-6 b=0
xr16 l8 l9 vss rppd w=2e-6 l=19.2e-6 b=0
xr17 l9 vss vss rppd w=2e-6 l=19.2e-6 b=0

* feedforward capacitor
* about 10/7 of the input pair's capacitance on fb, so the divider stays nearly flat to 5 mhz instead of
* forming a pole with its 10 kohm
xcff vout tap cap_cmim w=50e-6 l=50e-6 ; 3.75 pf
.ends divider
