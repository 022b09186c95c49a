* asar8 bias mirror
.subckt bias ibias pd bias vdd vss

* Fingers follow layout/bias.py, with the junctions of the drawn diffusions
* A diffusion between two fingers is split between them

* Diode, two units of the preamp tail's four
* One 8/0.5 finger each, the tail unit's own size, between shorted dummies
xdummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=3.2 pd=8.4 ps=16.8
xdiode1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=1.6 pd=8.4 ps=8.4
xdiode2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=1.6 pd=8.4 ps=8.4
xdummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.6 as=3.2 pd=8.4 ps=16.8

* Power-down inverter
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.336 as=0.168 pd=2.48 ps=1.24
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.168 pd=1.64 ps=1.64

* Pin switch, opened by pd so no path from vdd reaches the pin
* NMOS because a PMOS here stacks two thresholds under vdd
xpin bias pdb ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.8 as=0.8 pd=4.8 ps=4.8

* Mirror gate pulled to vdd in power-down
xoff bias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.336 as=0.168 pd=2.48 ps=1.24
.ends bias
