* Channel input pair as the bias sees it: the output current enters the PMOS source (S), the
* diode-connected NMOS sits below (X). In the channel a follower copies S to the pair's supply
.subckt replica_pair S X VSS

* PMOS
* pfet_01v8_lvt W=160 L=1 at 20 uA (gm/ID about 15), n-well on its source for the lowest VSG at ss,
* -20 C. At L = 0.35 um short-channel effects moved gm_p RS by +19% at fs, 85 C while the core held
* gm_n RS; at L = 1 um it moves under 2%. The channel's input PMOS must be this device
* [gmid pfet_01v8_lvt tt L=1, 125 nA/um: gm/ID 15.2, VSG 0.48 V]
XP X X S S sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* NMOS
* nfet_01v8_lvt L=4 at M1's density (W=320 at 20 uA, M1 is 160 um at 10 uA), so gm_n tracks 1/RS
XN X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=320 l=4 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86

.ends replica_pair
